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

A reference-good detector passes a copy of Iref through 11 Ru and compares it with VREF, so it rises
once the reference is above 10/11 of its final value at every corner. The logic synchronises it and
counts 128 clock edges, which cover the rest of the settling to 1 % and one decision, before it raises
ready; FLAG is the latch's output AND ready. The logic is SystemVerilog on the kit's standard cells
(`rtl/`): the ready count, a test sequencer that steps the code down from 15 and shifts out the first
code that trips, the select between the CODE pins and the sequencer, and a kit clock-gating cell that
stops the logic's clock whenever it has nothing to do. The datasheet, `doc/datasheet.rst`, describes
the test mode, the power-up behaviour and every result.

## Ports

The top level is `gibrel_top` (`rtl/gibrel_top.sv`), the analog macro `gibrel` (`ip/gibrel.sp`) with
the logic `gibrel_logic`.

| port | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | one supply and ground; the substrate is vss |
| sensep, sensen | input | 0.9 to 1.3 V common mode | Kelvin pins of the shunt |
| vref | input | 0.5 V | reference, gate inputs of the V-to-I op-amp and the detector |
| clk | input | CMOS, 250 MHz | a rising edge starts a decision |
| code[3:0] | input | CMOS, static | threshold = 20 + 5 x code mV |
| test | input | CMOS | test mode; the DAC returns to the CODE pins as soon as it falls |
| rst_n | input | CMOS | asynchronous reset, released through a synchroniser |
| flag | output | CMOS, 20 fF | decision of the last edge, held by the SR latch, low while ready is low |
| ready | output | CMOS | high once the count after refgood has run out; after a supply ramp the reference has then settled and one decision has been made |
| sdo | output | CMOS | read-out: start bit, trip bit, code MSB first, one bit a clock |
| done | output | CMOS | read-out complete, high until test falls |

Three analog blocks are drawn, each by a short script in `layout/` from the kit's device PCells on one
module of drawing helpers (`layout/draw.py`): the core (comparator and SR latch, 20.6 x 22.8 um, the
input quad in common centroid between dummy gates), the divider (107.2 x 124.3 um, the eight rppd
units in one row with each top unit centred on its two bottom units, the cmims of INP and INN as
mirror images) and the DAC (152.6 x 58.0 um, the 29 sinks in one common-centroid array inside a ring
of dummies, INN's dummy cascodes as the mirror of INP's). Each is signed off in its own
configuration (`signoff/core.toml`, `signoff/divider.toml`, `signoff/dac.toml`), and every bench
that holds one simulates its extracted layout. The bias, V-to-I converter and detector are simulated
from their schematics.

![core layout](doc/core_layout.png)

![divider layout](doc/divider_layout.png)

![dac layout](doc/dac_layout.png)

The logic goes through the kit's stock OpenROAD flow (`flow/`), 249 cells on 137 x 137 um. Its DRC
in the flow's KLayout deck runs with the deck's density rules switched off: they bound the fill of a
whole chip, which a block this size can't meet alone, and the chip's fill does.

![logic layout](doc/logic_layout.png)

## Results

The figures below are from the `signoff run` that `make test` made in the clean-clone CI run of
2026-12-26 at commit e421eed. Every bench that holds the core, the divider or the DAC simulates its
layout as extracted by Magic (capacitance only), the core fixture of the comparator benches included;
the bias, V-to-I converter and detector are simulated from their schematics, and the logic either in
Icarus through d_cosim or, in the power bench, as the kit's transistor-level cells. signoff's own
table marks every row "on the schematic" because some blocks are, while its netlists of the drawn
blocks are the extracted ones; the datasheet's table names the extracted blocks of each row. All four
configurations ended SIGNOFF PASS: the front end's with its 39 rows met and its five planted faults
caught, and those of the core, the divider and the DAC with DRC, LVS, extraction and their own rows
at every corner, the planted layout faults of the core and the DAC caught by LVS. The rule counts
LU.b and wide-metal spacing are not signoff's: `make rules` measures them on every drawn GDS and
fails on any count above zero, and printed 0 and 0 for each block in the same run. The datasheet's
tables (`doc/datasheet_rows.rst` and `doc/datasheet_supply.rst`, made by `tools/datasheet.py` from
that run) list every row and the supply at each corner.

| row | limit | figure | worst corner | source | status |
|---|---|---|---|---|---|
| comp_delay, 2 mV beyond the core's own trip point, slower polarity | <= 1.5 ns | 1.052 ns (0.677 to 1.052) | ss_cold | extracted core and divider | met |
| offset_sigma, 40 samples a corner | <= 3 mV | 1.956 mV (tt 1.611, ss_cold 1.575) | ff_hot | extracted core and divider | met |
| trip_error, every code | within +-3 mV | -0.5 to -0.3 mV | ff_hot | extracted core, divider and DAC | met |
| cm_shift, codes 0 and 15, 0.9 to 1.3 V | <= 2 mV | 0.3 mV | tt | extracted core, divider and DAC | met |
| test_readout, 52.5 mV in test mode | code 5 to 7 | 6 at every corner | | extracted core, divider and DAC, logic in Icarus | met |
| power, vdd and both sense pins, idle logic on transistors, FLAG on 20 fF | <= 250 uW | 225.5 uW (vdd 168.7, sense pins 56.8) | tt | extracted core, divider and DAC | met |
| model_agreement, 16 codes | <= 1 mV | 0.079 mV | tt | model against extracted core, divider and DAC | met |
| trips_all_codes | 16 | 16 | tt | extracted core, divider and DAC | met |
| flag_latency, worst step time bisected to 10 ps, FLAG on 20 fF | <= 6 ns | 5.26 ns (4.63 to 5.26) | ss_cold | extracted core, divider and DAC | met |
| vtoi_phase_margin | >= 45 deg | 65.9 deg | ff_hot | extracted divider and DAC as its load | met |
| startup, reference current to 1 % of VREF / Rvi | <= 10 us | 2.34 us | ss_cold | extracted divider and DAC | met |
| seq_bench, seq_reset | 0 | 0 failures, 0 unknown outputs | | Icarus | met |
| seq_route, seq_setup, seq_hold, 5 % derate | 0, >= 0, >= 0 | 0 violations, 0.891 ns, 0.111 ns | slow and fast | OpenROAD flow | met |
| offset_sigma_stretch | <= 1.5 mV | 1.956 mV (tt 1.611, ss_cold 1.575) | ff_hot | extracted core and divider | missed (stretch goal) |
| comp_delay_stretch, 1 mV overdrive | <= 0.8 ns | 1.094 ns (0.709 to 1.094) | ss_cold | extracted core and divider | missed (stretch goal) |
| test_readout_late, test raised before ready (project's own) | code 5 to 7 | 6 | tt | extracted core, divider and DAC, logic in Icarus | met |
| powerup_quiet, 91 mV at code 15 from a supply ramp (project's own) | no flag | no flag at any corner | | extracted core, divider and DAC, logic in Icarus | met |
| brownout_quiet, brownout_blind, brownout_flag (project's own) | no flag at 0.5x; none until ready, then high at 1.5x | met | tt | extracted core, divider and DAC, logic in Icarus | met |
| brownout_detector, the detector's output below half the dipped vdd (project's own) | 1 | 1 | tt | extracted core, divider and DAC, logic in Icarus | met |
| warm_reset_flag (project's own) | <= 534 ns | 524.6 ns | tt | extracted core, divider and DAC, logic in Icarus | met |
| ready_cover, ready_cover_restart, slack of the RTL's count (504 ns) over the settling after a supply ramp and after a bench switch has held vbn at 0 V with vbp and vcp low; from the bias's own zero-current state ready rises before the reference has settled (project's own) | >= 0 | 20.4 ns, 356.3 ns | ff_hot, tt | extracted divider and DAC | met |
| settle_load, settle_step, slack of the sequencer's waits over 5 and 3 time constants, at tt, ss_cold and ff_hot (project's own) | >= 0 | 2.6 ns, 3.2 ns (time constant 32.3 ns) | ss_cold | extracted core, divider and DAC | met |
| detector_ratio, copy of Iref through 11 Ru against 1.1 VREF (project's own) | <= 0.5 % | 0.156 % | ff_hot | extracted divider and DAC | met |
| model_agreement_terms (project's own) | <= 0.2 mV | 0.079 mV | tt | model against extracted core, divider and DAC | met |
| supply_current, vdd with the idle logic (project's own) | <= 250 uA | 197.6 uA (tt 140.6, ss_cold 115.3) | ff_hot | extracted core, divider and DAC | met |
| sense_current, sensep dc at code 15 (project's own) | <= 40 uA | 36.3 uA (tt 28.9, ss_cold 22.4) | ff_hot | extracted core, divider and DAC | met |
| divider_match, inp against inn through a common-mode step (divider's own) | <= 100 uV | 25.5 uV | ff_hot | extracted divider | met |
| dac_unit_shift, dac_leakage, dac_inn_current (DAC's own) | <= 0.5 %, 10 nA, 10 nA | 0.128 %, 0.99 nA, 0.33 nA | ff_hot, ss_cold, ff_hot | extracted DAC | met |
| core, divider, DAC: DRC in the kit's KLayout deck, LVS | 0, match | 0, match | | layout | met |
| core, divider, DAC: lub_violations, wide_space_violations (project's own, `make rules`) | 0 | 0, 0 each | | layout | met |

Supply power at the other corners, outside the row: 159.8 uW at ss_cold (vdd 124.5, sense pins
35.3) and 346.6 uW at ff_hot (vdd 260.9, sense pins 85.7), mostly leakage at 125 C. A resistance
mismatch between the Kelvin traces adds up to 36.3 uV per ohm at the shunt (sensep's current at code
15, ff_hot). FLAG's 20 fF load adds about 3.4 uW to the power row and 57 to 84 ps to the latency
against the single flip-flop input that the benches loaded it with before.

The planted faults of the front end are a swap of two DAC weights (caught by trips_all_codes), a
mistyped Rvi unit (detector_ratio), a 2-of-4 vote in the sequencer (seq_bench), the bias's start-up
pull-up on the wrong rail (restart) and a ready count of 64 edges (ready_cover). Two more cases were
run by hand on a patched copy, since each would add a run of about 4 min of CPU to CI: a detector
whose output stays high, which the brown-out bench printed as detector_low = 0, and a model with none
of its terms, which agreed within 0.4 mV and missed model_agreement_terms (doc/design_review.rst,
V2 and V5).

Both stretch rows stay on the pending list after four recorded attempts each, with the analysis of
their limits (`doc/attempts/`). A comparator whose reset pair stood on a raised rppd foot met the
delay stretch row on its extracted layout (0.714 ns at 1 mV at ss_cold, 0.796 ns at ss_hot_low,
a commit of 2026-12-26 lost before it landed), but it decided with about 0.15 mV of hysteresis at
ss_cold and 1.3 V common mode and was withdrawn. The offset stretch row needs about 50 uW more in
the comparator, against the 15 uW that the power row leaves. `make crossings` gives each block's
shortest bench at seven crossings of the ranges (`doc/crossings.rst`, run of 2026-12-26 on commit
002e000, whose circuits are those of 78529cd, with the core, divider and DAC extracted): every
binding row is met there, and the 1 mV delay is slowest at ss_hot_low, 1.23 ns.

The model (`gibrel/model.py`) puts each code's trip point at (4 + code) x VREF / 100 plus the
comparator's offset and its common-mode slope, the DAC's gain and unit errors, the divider's
mismatch times the common mode, and noise. Its parameters come from block runs that the model bench
makes at the run's corner, on the extracted divider and DAC, with a DAC sink's gm/Id from a
schematic unit. The noise is an estimate (ngspice has no periodic noise analysis): the divided nodes
from .noise (113 uV rms at the shunt), and from the comparator's transient the input pair (256 uV),
the precharge kT/C of fn and fp (72 uV) and the second stage (66 uV), 296 uV in all at code 15 at tt.
The model's trip probability against the shunt voltage and its trip-error yield across dies are
plotted in the datasheet. Untrimmed, 73.4 % of dies lie within +-3 mV at every code, with the
comparator offset sigma that comp_offset measured at tt in the same run (1.61 mV, times 3/2 at the
shunt), which dominates the figure.

`make run` on a fresh clone of commit c781af7 with an empty HOME set itself up, drew the three
blocks and printed the 16 trip points (-0.4 to -0.3 mV of error) in 53 s on 8 cores.

## Run time

The clean-clone `.ci/run` of commit e421eed, with an empty HOME on 8 cores and nothing else running,
exited 0 in 18.2 min wall and took 110.3 min of CPU (109.1 min user, 1.2 min sys, as `time` prints
them), against 35.1 min and 210 min for commit c826f23. The front end's rows took 14.8 min and its
faults 2.4 min, beside the block configurations. Held to 2 cores (`taskset -c 0,1`), the clean-clone
`.ci/run` of commit 763fa3a, whose benches and circuits are those of e421eed, exited 0 in 55.4 min
wall with 108.4 min of CPU (107.2 min user, 1.1 min sys), every configuration at SIGNOFF PASS,
inside CI's 120 min on a machine with 2 cores. The last clean-clone `.ci/run` on 8 cores, of commit
442031f on 2026-12-26, which changed only the CPU-table tool and documents since e421eed, exited 0 in
19.2 min wall with 116.6 min of CPU (115.4 min user, 1.2 min sys), every configuration at SIGNOFF
PASS, and `make run` in that clone printed the 16 trip points (-0.4 to -0.3 mV) in 38 s.

The clean-clone `.ci/run` of commit 67699f6 on 2026-12-27, whose benches and circuits are those of
e421eed, ran on a slower machine with 8 cores and an empty HOME. It exited 0 with every configuration
at SIGNOFF PASS, in 31.0 min wall with 193.2 min of CPU (192.2 min user, 1.0 min sys), which is over
the 30 min wall and 180 min of CPU that CI allows. On that machine, comp_delay and latency at tt, each
run alone, took 37 s and 197 s of CPU (commit 674105d), against 19 s and 140 s in the CPU table with
eight runs side by side. `make run` in that clone printed the 16 trip points (-0.4 to -0.3 mV) in 44 s.

The datasheet's section "Sign-off run time" (`doc/cpu_table.rst`, made by `make cpu_table`) gives
the CPU of every bench at every corner that its rows ask for, one run a core and eight side by side,
with the clock edges that each run simulated. In its run of 2026-12-26 at commit 490dff7, whose
benches are those of e421eed, the 54 runs took 111.1 min of CPU, a little more than the whole CI run,
because every `signoff sim` command extracts the drawn cells again and eight runs side by side slow
each other. The three read-outs took 1440 s and the second read-out case 522 s, comp_offset 899 s
(120 samples), the three power-up runs 701 s, the three trip searches 688 s and the three latency
searches 417 s. The whole-circuit runs cost 1.3 to 1.7 s of CPU a clock edge, set by the device
models' evaluation at each time point, so the cuts went to edges that no figure needs:

- the sequencer waits five time constants of the divided node after loading code 15 and three after
  each one-code step (44 and 28 edges, where every code waited 46), which takes the read-out of code
  6 from 460 to 336 edges and a tester's read-out with it;
- the read-out and brown-out benches run the logic's reset and ready count on a 1 GHz bench clock
  while the ip's clock is held low (`benches/harness/forward.ctl`), since the count itself is shown
  by the power-up, warm-reset and logic benches, and the second read-out case does so for all but the
  last 20 edges of the count, so that ready still rises on the ip's clock with test high;
- the power bench averages one shunt period after the first edge, which every later period matched
  within 0.07 uW, and no longer four after a 16 ns wait;
- the trip and common-mode searches start at -0.4 mV, where every corner has put the trip point, and
  a first fine window that misses moves 0.4 mV toward the crossing without the medium window that
  repeated its operating point;
- comp_offset places three passes (3, 0.5 and 0.085 mV a period, 38 edges) by the source value of
  each pass's last low decision, instead of two passes of 48 edges.

The latency probes of one step were also run in one transient from one operating point, which gave
the same figures at tt and ss_cold but disagreed with itself at the end of the bisection at ff_hot,
so each probe again starts from its own operating point (doc/design_notes.rst).

## Use

```
make run
make test
```

On a fresh clone, each does its own set-up first: the Python environment in `build/venv` with the
packages the project imports (numpy, scipy, pytest, gdstk, matplotlib), the drawn blocks' GDS, and for
`make test` the logic's Icarus build and its synthesised netlist. `make run` then simulates the whole
front end at the typical corner, one run a code on every core (`CORES=n` for fewer), and prints the
trip point of each code as its run ends. `make test` runs the unit tests, `make rules`, `make cosim`,
`make logic` and `signoff run` on every configuration in `signoff/`, side by side, then prints
`signoff/pending`.

`make layout` draws every drawn block into `build/gds/BLOCK.gds`, and `make pictures` plots each into
`doc/BLOCK_layout.png`. `make rules` measures LU.b and the wide-metal spacing on every drawn GDS with
the project's own code (`layout/rules.py`) and fails on any count above zero; these counts are gated
there and not in signoff, whose command benches must read a netlist.
`make cosim` compiles the logic for ngspice's d_cosim, `make logic` synthesises it on the kit's cells
and writes its SPICE netlist with OpenROAD's write_cdl and the kit's CDL (`flow/logic_spice.sh`),
with the initial conditions of its idle state, and `make flow` takes it
through the stock OpenROAD flow. `make datasheet RUN="name"` rewrites the datasheet's table and
plots from the last `signoff run`. `make crossings` runs each block's shortest bench at the
crossings of the ranges, outside CI, and writes `doc/crossings.rst`. `make cpu_table` runs every bench
of every configuration at each corner that its rows ask for, one run a core, and writes the CPU of each
run and its clock edges into `doc/cpu_table.rst`. `make tables` rewrites the
gm/ID and delay tables in `doc/tables` from the kit's models. CI runs `.ci/run`, which installs the
system packages it needs and calls `make test`.

The project needs `signoff`, the sign-off command of this machine, together with ngspice 45 (with
d_cosim and Icarus's libvvp), Icarus Verilog, Yosys with read_slang, the OpenROAD flow under
`$FLOW_HOME` with OpenSTA and KLayout, and the IHP SG13G2 kit under `$PDK_ROOT`. The last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands in `signoff/pending`.

## Layout of the project

| folder | contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a block: divider, bias, vtoi, refgood (the detector), dac and its units (dac_unit), comparator, srlatch, core (comparator and SR latch) and the analog macro, gibrel |
| `rtl/` | the logic in SystemVerilog: ready count, test sequencer, logic block with the clock gate, and the top, gibrel_top |
| `flow/` | the configuration, constraints and script of the stock OpenROAD flow, and the logic's SPICE netlist by write_cdl |
| `layout/` | the drawing scripts of the core, divider and DAC, their shared drawing helpers, PCell fetch and picture, and the project's own rule measurement |
| `benches/` | plain ngspice testbenches, the fixtures that drive the whole front end and the core, the searches they share, the model bench's decks (`benches/model/`) and the logic's Icarus benches (`benches/logic/`) |
| `gibrel/` | product code: trip points from decision records, the slack of the logic's waits over the analog settling, the trip table of `make run`, the model and its bench |
| `signoff/` | the configurations of the front end (gibrel) and of the drawn core, divider and DAC, the locked limits and the pending list |
| `crossings/` | the configuration of the crossing runs, outside CI |
| `tools/` | the gm/ID sweep, the crossing table, the CPU table of the sign-off runs, the idle state of the logic, and the datasheet's tables and plots |
| `tests/` | unit tests, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review table, design notes, the attempts on missed rows, the crossing table, tables and plots |
