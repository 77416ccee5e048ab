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

The figures below are from the `signoff run` that `make test` made in the clean-clone CI of session 3
(2026-12-25, commit "Name both bench fixtures in the README"; an earlier CI run of the same session, before the
bench fixtures were shared, printed the same figures), on the
schematic: every block is simulated from its SPICE netlist with estimated wire loads, and no layout
is extracted yet. The verdict of that run was SIGNOFF OPEN: every row that was run is met, and the
rows still open are the parts not built yet, listed in `signoff/pending`.

| row | limit | figure | worst corner | status |
|---|---|---|---|---|
| comp_delay, 2 mV beyond the core's own trip point, slower polarity | <= 1.5 ns | 0.999 ns (0.654 to 0.999) | ss_cold | met |
| offset_sigma, 40 samples a corner | <= 3 mV | 2.56 mV (tt 1.73, ss_cold 1.62) | ff_hot | met |
| trip_error, every code | within +-3 mV | -0.04 to +0.20 mV | tt | met |
| cm_shift, codes 0 and 15, 0.9 to 1.3 V | <= 2 mV | 0.16 mV | tt | met |
| trips_all_codes, one 5 mV step under and over each threshold | 16 | 16 | tt | met |
| flag_latency, worst step time bisected to 10 ps | <= 6 ns | 4.96 ns (4.53 to 4.96) | ss_cold | met |
| power, vdd and both sense pins | <= 250 uW | 233.4 uW (vdd 148.2, rail 85.2) | tt | met |
| vtoi_phase_margin | >= 45 deg | 71.1 deg | ff_hot | met |
| startup, reference current to 1 % | <= 10 us | 1.61 us | ss_cold | met |
| offset_sigma_stretch | <= 1.5 mV | 2.56 mV | ff_hot | missed (stretch goal) |
| comp_delay_stretch, 1 mV overdrive | <= 0.8 ns | 1.04 ns (0.68 to 1.04) | ss_cold | missed (stretch goal) |
| dac_unit_shift (project's own) | <= 0.5 % | 0.150 % | ff_hot | met |
| dac_leakage (project's own) | <= 10 nA | 1.56 nA | ss_cold | met |
| dac_inn_current (project's own) | <= 10 nA | 0.39 nA | ff_hot | met |
| test_readout, model_agreement, seq_* | | not built yet | | open, in `signoff/pending` |

The planted fault (two binary DAC weights on each other's drivers) was caught by trips_all_codes,
which fell to 8 codes at tt in the same run. The whole `.ci/run` took 11 min wall and 63 min of CPU
on 8 cores.

CPU time of each bench at ss_cold, the slowest corner, measured in session 3 as the user time of
`signoff sim signoff/gibrel.toml BENCH --corner ss_cold` on the schematic, against the budget of the
architecture (section "Benches"):

| bench | CPU at ss_cold | budget at one corner |
|---|---|---|
| comp_delay | 12 s | < 30 s |
| comp_offset | 6.8 s a sample (270 s for 40) | < 15 s a sample |
| trip | 371 s | < 6 min, over: listed in `signoff/pending` |
| cm_shift | 81 s | < 2 min |
| response | 117 s | < 3 min |
| latency | 231 s | < 3 min, over: listed in `signoff/pending` |
| power | 20 s | < 1 min |
| vtoi_loop | 1.8 s | < 10 s |
| startup | 5.2 s | < 1 min |
| dac_unit | 2.8 s | project's own bench, no budget |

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
| `benches/` | plain ngspice testbenches, the fixtures that drive the whole front end and the core, and the search scripts they share |
| `gibrel/` | product code: trip points from decision records, and the trip table of `make run` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tools/`, `doc/tables/` | the gm/ID and delay sweep and the tables it writes |
| `tests/` | unit tests, their input decks in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | design review table and design notes |
