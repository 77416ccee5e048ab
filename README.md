# Gibrel

Gibrel is an overcurrent trip front end for an accelerator core rail in IHP SG13G2, built on sg13_lv
devices. At every rising edge of a 250 MHz clock it compares the voltage across the rail's sense shunt
with a 4-bit threshold of 20 to 95 mV in 5 mV steps, and it raises FLAG within one clock period plus
2 ns of the crossing. It runs from 1.08 to 1.32 V over -40 to 125 C, with the sense common mode
anywhere from 0.9 to 1.3 V.

```
 sensep --[Ru]--+-- inp ----------------------+-----------+
        --||----+ (cmim across Ru)            |           |
              [2Ru]                     dac: (4 + code) x Iu          comparator (double tail)
                |                             ^                    inp/inn --> outp/outn --> SR latch --> flag
               vss                            |                        ^ clk
 sensen --[Ru]--+-- inn --- dummy of every    |
        --||----+           device on inp     |
              [2Ru]                           | iref 5 uA, icas 1 uA
                |          vref 0.5 V --> vtoi: Miller op-amp, cascoded PMOS pass into 10 Ru
               vss                            ^
 code3..code0 --> dac switch drivers        bias: constant-gm with start-up
```

Each sense pin is divided by two thirds in a matched rppd divider whose top resistor carries a cmim of
twice the node capacitance, so the divided node follows the pin without lag. The V-to-I converter
makes Iref = VREF / 10 Ru, and a cascoded NMOS current DAC sinks (4 + code) unit currents of
Iref / 10 from the positive divided node. The shunt threshold is therefore
(4 + code) x 5 mV, a ratio of identical rppd units times the reference. A fully differential
double-tail dynamic comparator decides at every clock edge, and an SR latch with a buffer holds FLAG.

## Ports

| port | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | one supply and ground; the substrate is vss |
| sensep, sensen | input | 0.9 to 1.3 V common mode | Kelvin pins of the shunt |
| vref | input | 0.5 V | reference, gate input of the V-to-I op-amp |
| clk | input | CMOS, 250 MHz | a rising edge starts a decision |
| code3..code0 | input | CMOS, static | threshold = 20 + 5 x code mV |
| flag | output | CMOS, 20 fF | decision of the last edge, held by the SR latch |

The ready output, the test sequencer with its test, rst_n, sdo and done pins, the layout of the core
and the model are later steps and stand in `signoff/pending`.

## Results

RESULTS

## Use

`make run` simulates the whole front end at the typical corner and prints the trip point of every
code. `make test` runs the unit tests and `signoff run` on every configuration in `signoff/`, then
prints `signoff/pending`. CI runs `.ci/run`, which installs the Python packages in a fresh virtual
environment and calls `make test`. `make tables` rewrites the gm/ID and delay tables in `doc/tables`
from the kit's models.

The project needs `signoff`, the sign-off command of this machine, together with ngspice 45 and the
IHP SG13G2 kit under `$PDK_ROOT`. The last line of `signoff run` is its verdict, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which also
lists the parts not built yet.

## Layout of the project

| folder | contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a block: divider, bias, vtoi, dac, comparator, srlatch, core (comparator and SR latch) and the top, gibrel |
| `benches/` | plain ngspice testbenches, the fixture that drives the whole front end, and the search scripts they share |
| `gibrel/` | product code: trip points from decision records, and the trip table of `make run` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tools/`, `doc/tables/` | the gm/ID and delay sweep and the tables it writes |
| `tests/` | unit tests, their input decks in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | design review table and design notes |
