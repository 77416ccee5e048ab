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
              [2Ru]                           | iref 3.33 uA, icas 0.67 uA
                |          vref 0.5 V --> vtoi: Miller op-amp, cascoded PMOS pass into 10 Ru
               vss                            ^
 code3..code0 --> dac switch drivers        bias: constant-gm with start-up
```

Each sense pin is divided by two thirds in a matched rppd divider of 15 kOhm units whose top resistor
carries a cmim of twice the node capacitance, so the divided node follows the pin without lag. The V-to-I converter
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

The comparator and the SR latch form the drawn cell `core`, 20.6 x 22.8 um, whose layout is made by
`layout/core.py` from the kit's device PCells, with the input quad in common centroid between dummy
gates. Every bench that holds the core simulates its extracted layout; the other blocks are
simulated from their schematics.

![core layout](doc/core_layout.png)

The ready output, the test sequencer with its test, rst_n, sdo and done pins, and the model are
later steps and stand in `signoff/pending`.

## Results

The figures below are from the `signoff run` that `make test` made in the clean-clone CI of session 4
(2026-12-25, commit "CI: fail at once without the kit's root or the Python that draws its PCells"; the
last clean-clone CI run of the session, at commit "List the note on estimated wire loads that LVS
refuses", printed the same figures).
Every bench that holds the core simulates its layout as extracted by Magic (capacitance only); the
divider, bias, V-to-I converter and DAC are simulated from their schematics. signoff's own table marks
every row "on the schematic" because the other blocks are, while its netlist of the core is the
extracted one. The verdict of that run was SIGNOFF OPEN for both configurations: every row that was
run is met, and the rows still open are the parts not built yet and the two rule counts that signoff
does not take, all listed in `signoff/pending`.

| row | limit | figure | worst corner | netlist | status |
|---|---|---|---|---|---|
| comp_delay, 2 mV beyond the core's own trip point, slower polarity | <= 1.5 ns | 1.060 ns (0.673 to 1.060) | ss_cold | extracted core | met |
| offset_sigma, 40 samples a corner | <= 3 mV | 2.26 mV (tt 1.63, ss_cold 1.53) | ff_hot | extracted core | met |
| trip_error, every code | within +-3 mV | -0.5 to -0.3 mV | ff_hot | extracted core | met |
| cm_shift, codes 0 and 15, 0.9 to 1.3 V | <= 2 mV | 0.3 mV | tt | extracted core | met |
| trips_all_codes, one 5 mV step under and over each threshold | 16 | 16 | tt | extracted core | met |
| flag_latency, worst step time bisected to 10 ps | <= 6 ns | 5.00 ns (4.52 to 5.00) | ss_cold | extracted core | met |
| power, vdd and both sense pins | <= 250 uW | 207.5 uW (vdd 150.7, rail 56.8) | tt | extracted core | met |
| vtoi_phase_margin | >= 45 deg | 68.0 deg | ff_hot | schematic | met |
| startup, reference current to 1 % | <= 10 us | 1.67 us | ss_cold | schematic | met |
| offset_sigma_stretch | <= 1.5 mV | 2.26 mV | ff_hot | extracted core | missed (stretch goal) |
| comp_delay_stretch, 1 mV overdrive | <= 0.8 ns | 1.11 ns (0.70 to 1.11) | ss_cold | extracted core | missed (stretch goal) |
| dac_unit_shift (project's own) | <= 0.5 % | 0.128 % | ff_hot | schematic | met |
| dac_leakage (project's own) | <= 10 nA | 0.99 nA | ss_cold | schematic | met |
| dac_inn_current (project's own) | <= 10 nA | 0.39 nA | ff_hot | schematic | met |
| startup_end, feedback node against VREF (project's own) | <= 1 % | 0.16 % | ff_hot | schematic | met |
| restart, from the bias's zero-current state (project's own) | <= 10 us | 0.30 us | ss_cold | schematic | met |
| bias_end, bias current after the restart (project's own) | <= 1 % | 0.0005 % | ff_hot | schematic | met |
| core: DRC in the kit's KLayout deck, LVS | 0, match | 0, 38 devices and 6 ports match | | layout | met |
| core: lub_violations, wide_space_violations (project's own) | 0 | 0, 0 from `make rules` | | layout | open: signoff does not take the figures (`signoff/pending`) |
| test_readout, model_agreement, seq_* | | not built yet | | | open, in `signoff/pending` |

The drawn core measures 20.6 x 22.8 um (470 um2) and adds 62 fF of extracted wiring. Against the
schematic with its estimated wire loads, the power row rose from 198.4 to 207.5 uW and the trip error
moved from +0.04..+0.20 to -0.5..-0.3 mV, a systematic offset of the drawn core. Both planted faults
were caught in the same run: the DAC weight swap by trips_all_codes (8 codes at tt), and the swapped
gate order of one quad row by the core's LVS. The whole `.ci/run` took 8.5 min wall and 46 min of
CPU on 8 cores (9.1 min and 47 min in the last run). The crossing runs, outside CI, are in doc/crossings.rst: every row is met at all
seven crossings.

CPU time of each bench at ss_cold, the slowest corner, measured in session 4 as the user time of
`signoff sim signoff/gibrel.toml BENCH --corner ss_cold -j 1` with the extracted core, five runs side
by side, against the budget of the architecture (section "Benches"):

| bench | CPU at ss_cold | budget at one corner |
|---|---|---|
| comp_delay | 18 s | < 30 s |
| comp_offset | 11.6 s a sample (23.2 s for 2) | < 15 s a sample |
| trip | 183 s | < 6 min |
| cm_shift | 71 s | < 2 min |
| response | 126 s | < 3 min |
| latency | 104 s | < 3 min |
| power | 21 s | < 1 min |
| vtoi_loop | 3.2 s | < 10 s |
| startup | 16 s | < 1 min |
| dac_unit | 4.0 s | project's own bench, no budget |

## Use

`make run` simulates the whole front end at the typical corner, one run a code on every core
(`CORES=n` for fewer), and prints the trip point of each code as its run ends. `make layout` draws
the core into `build/gds/core.gds`, and `make rules` measures LU.b and the wide-metal spacing on it.
`make test` runs the unit tests, `make rules` and `signoff run` on every configuration in `signoff/`,
then prints `signoff/pending`. `make crossings` runs each block's shortest bench at the crossings
of the ranges, outside CI, and writes `doc/crossings.rst`. CI runs `.ci/run`, which installs the Python packages in a fresh virtual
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
| `layout/` | the drawing script of the core, its PCell helper and picture, and the project's own rule measurement |
| `benches/` | plain ngspice testbenches, the fixtures that drive the whole front end and the core, and the searches they share |
| `gibrel/` | product code: trip points from decision records, and the trip table of `make run` |
| `signoff/` | the configurations of the front end (gibrel) and of the drawn core, the locked limits and the pending list |
| `crossings/` | the configuration of the crossing runs, outside CI |
| `tools/`, `doc/tables/` | the gm/ID and delay sweep and the tables it writes |
| `tests/` | unit tests, their input decks in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | design review table, design notes, the attempts on missed rows and the crossing table |
