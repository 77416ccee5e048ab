Design notes
============

Each note records a failure met while designing Gibrel, its cause and the fix. Figures are from
schematic simulations in ngspice with the kit's typical and corner models.

Divider and DAC
---------------

INN dummy carried current
   The first dummy units on INN had their sink gates on vss. A long 0.5/16 um sink at ff_hot has a
   threshold near 0.08 V and still conducts about 3.7 nA at zero gate voltage, which put 70 nA on
   INN at code 15 (about 0.5 mV at the node). The dummy cascode now has its gate on vss and its
   source open, and the dummy sink is shorted as an array dummy. INN draws 0.39 nA at ff_hot.

Reference and output units disagreed by up to 0.7 %
   With a 1/16 um sink under a 4/2 um cascode, drain-induced barrier lowering in the cascode made the
   reference (about 0.2 V across its cascode) and the outputs (about 0.5 V) differ by 0.35 to 0.72 %,
   and Rout fell to 136 MOhm at ff_hot. The cascode is now 8/4 um: the error is below 0.12 % and
   Rout is 438 MOhm a unit at ff_hot.

Low-voltage cascode tight at ff_hot
   The long NMOS threshold is about 0.08 V at ff_hot, so the gate line left the reference cascode
   only about 0.09 V. A narrower sink (0.5/16 um) in strong inversion raises the gate line. Matching
   holds within 0.18 % with the cascode-bias current 20 % off either way.

Compensation sized on the comparator's static capacitance
   Ctop was twice a node of 1.02 pF that counted the comparator's input as 145 fF, the mean of its
   static capacitance in reset and while evaluating. Against a slow ramp on one input with the clock
   running, the charge a period gives 40 fF at tt, because the kick charge of each decision is
   returned in the next reset. The node is 0.91 pF, so Ctop (2.01 pF) was 2.2 times it and a step
   passed 69 % at once instead of 67 %. Ctop became 1.82 pF (cmim 34.8 um a side), in the divider
   and in the core fixture, and later 1.89 pF for the extracted wiring ("Compensation short of the
   extracted node"). The latency bench printed 5.18 ns at ss_cold on the extracted core (run of
   2026-12-26 on a commit of 2026-12-26 lost before it landed), against 5.13 ns with the former Ctop
   (clean-clone CI run of 2026-12-25, commit a679fe9).

Bias and V-to-I converter
-------------------------

Pass device near triode at ss_cold
   Only 0.106 V was left across the pass device at ss_cold, against 0.14 V needed. The drop that
   sets vcp was raised to eleven resistor units.

Start-up bench passed with the start-up device removed
   The start-up bench timed the reference current to 1 % of its own final value, so a circuit that
   ended in a wrong state passed, and it printed the same figures with the bias's start-up device (xs3)
   commented out: the supply ramp alone couples enough charge into the beta multiplier to start it.
   The bench now also starts a second run with the supply up and vbn held at 0 V by a bench switch
   until 100 ns, the zero-current state that the start-up device exists to leave, and prints the
   V-to-I feedback node against VREF and the bias current at the end of both runs. Run once on a
   copy without xs3 (startup bench at tt, ss_cold and ff_hot, 2026-12-25, commit 157333d, schematic), the bias left the
   zero-current state by leakage alone in 3.6 us at tt and 1.5 us at ff_hot, but stayed there at
   ss_cold (2.7 nA of bias current, the feedback node 99.9 % off), so the device stays. With it, the
   restart takes 0.21 to 0.30 us.

Zero-current state held by .ic did not hold
   An ``.ic v(vbn)=0`` without uic should hold the node through the operating point. At ss_cold that
   operating point failed to converge (gmin and source stepping both failed), ngspice fell back to a
   transient operating point without a word in the figures, and the run started from the normal state.
   The startup bench holds vbn with a bench switch instead and prints the held voltage.

Op-amp systematic offset followed temperature
   The tail current came from the bias, which rises with temperature, while the pass current is
   VREF/Rvi, so the load and pass current densities drifted apart (-1.4 mV at ss_cold, +1.9 mV at
   ff_hot). The tail is now a copy of one pass unit plus a small keeper from the bias, and the
   offset is at most 0.65 mV.

Input-pair offset underestimated
   A 4/4 um pair gave 0.76 mV sigma over 20 samples but 1.4 mV over 40. The pair is now 8/4 um
   (0.93 mV over 40 samples).

Comparator and SR latch
-----------------------

Decision memory from the SR latch
   With the NOR inputs wired straight to outp and outn, each comparator output was loaded according
   to the latch state, so the trip point moved by about 0.5 mV against the previous decision and the
   first edge after reset always went to outp. An inverter now buffers each SR latch input, so both
   outputs see the same load at every edge.

Stage 2 dominated the offset
   The first sizing, with narrow fn/fp-driven devices and a wide stage 1 tail, gave 4 to 6 mV of
   offset sigma, because stage 2 decided while stage 1 had little gain. A starved stage 1 tail,
   8 um reset devices and a stronger latch brought tt and ss_cold to 1.0 to 1.6 mV. ff_hot stayed
   at 3.6 mV over six samples.

Raised reset foot gave hysteresis on the extracted core
   A comparator whose reset pair shares a 2.5 kOhm rppd foot (released earlier, while stage 1 still
   had its gain at ff_hot) met the delay stretch row on its extracted layout, 0.714 ns at 1 mV at
   ss_cold (a commit of 2026-12-26 lost before it landed). At ss_cold with a 1.3 V sense common mode, its outputs rose together
   to about 0.55 V and stayed there for about 1 ns before they parted, so the decision came while
   the quad was deep in triode and kicked the inputs according to the decision. The 10 kOhm divided
   node keeps that kick for several periods, and the extracted core decided with about 0.15 mV of
   hysteresis at its input, which the cm_shift search met as windows that disagreed ("no change of
   decision") at ss_cold, ss_bcs and ss_hot_low. The schematic showed none, nor does the drawn
   comparator with the grounded reset pair. Changing the foot from 0.75 to 3.5 kOhm or widening the
   latch NMOS moved the trip point but left the hysteresis, so the foot was withdrawn and the
   comparator of commit dfda905 kept ("Attempts on the delay stretch row").

Offset estimate from Vth alone read low
   An estimate of the offset from each device's Vth sensitivity and the kit's Pelgrom coefficient
   matched one Monte Carlo run and was used to screen sizings, but it read 2.03 mV at ff_hot where
   40 samples gave 2.59 mV. The kit's mismatch also varies W, L (2 nm, not scaled by area) and
   mobility, and these weigh on the short stage 2 devices. Sizings are now compared by Monte Carlo
   runs with mismatch switched off group by group (mm_ok=0).

First-edge bisection read the offset low
   A bisection on the first edge after the operating point underestimated the ff_hot offset, because
   that edge does not start from the steady precharged state. Offset is judged with the comp_offset
   staircase bench, which decides at every edge of a running clock.

Core layout
-----------

Estimated wire loads refused by LVS
   The comparator, SR latch and core schematics carried the kit's cparasitic instances as estimated
   wire loads. signoff's LVS refuses them as ideal elements that can't be drawn. The drawn core's
   schematic now has none: its wiring comes from the extracted layout in every bench that holds it.

Quad dummies counted as devices
   The dummy gates at the ends of the quad rows had their gates on vss and their diffusion on tail,
   so LVS saw an extra NMOS. A dummy is dropped only when its gate, drain and source share one net,
   so the dummies are now tied wholly to tail.

Via stacks below minimum metal area
   Via stacks on short drain columns were below the minimum Metal1 and Metal2 areas, and 0.29 um via
   pads on 0.24 um wires left notches (M1.d, M2.d, M2.b, M3.b). Wires are now as wide as the via pads,
   and stack pads are stretched to the minimum area.

Unequal load on fn and fp
   In the first drawing fn carried 9.05 fF and fp 8.29 fF, and fn coupled 0.47 fF to clkb against
   0.03 fF for fp, which is a systematic offset. fn and fp now share one split track in each quad row
   and change sides between the rows, with the clock tracks one pitch further out: fn 9.30 fF, fp
   9.33 fF, and 0.10 against 0.02 fF to clkb (signoff extract of the core, 2026-12-25, commit 3752502). outp still
   couples 0.47 fF to clki against 0.12 fF for outn.

Divider and DAC layout
----------------------

Unit length off the drawing grid
   The schematic's unit resistor was 2/115.806 um, which is off the 5 nm grid, and the PCell drew it
   as given, so the kit's deck reported off-grid shapes on every layer of each unit. Every Ru of the
   divider, the V-to-I converter and the detector is now 2/115.805 um (0.001 % shorter), in the
   schematics and the drawing alike.

Lone via pads under minimum metal area
   The divider's via stacks from the resistor heads to Metal3 and Metal4 had 0.29 um pads only and
   failed M2.d, M3.d and M4.d. Each via pair now shares one bar on both of its levels.

Divided nodes loaded unequally
   With the first tracks, inn had about 1.1 fF more to vss than inp, and a common-mode step of both
   pins from 0.9 to 1.3 V moved inp and inn apart by about 78 uV at tt after extraction. inp's track
   now runs on to the fifth unit and both Metal3 columns start at the same height, which leaves
   0.7 fF between them and 23.6 uV (row divider_match of signoff/divider.toml at tt, 2026-12-26,
   working tree of commit d986fb3 with the divider drawn, extracted layout). With Ctop at 1.89 pF it
   is 25.5 uV at ff_hot (same row, commit 125a034).

Larger compensation cmim too close to the node strap
   Growing the compensation cmims from 34.8 to 35.5 um a side left 1.41 um of TopMetal1 between each
   one's plate and the node strap above it, under the 1.64 um of TM1.b. The strap's junction now sits
   0.25 um higher, and the divider passes DRC again.

DAC array loaded INP with its supply bus
   The first floor plan of the DAC, a 7 x 5 core of units, was 243 x 46 um and put 50 fF of wiring
   on inp, 34 fF of it to a vdd bus 0.26 um away. The vdd bus now keeps 1 um from the inp bus and
   the core of units is 3 x 11, which leaves 23.6 fF on inp and on inn alike (extracted layout of
   commit 125a034).

End dummies of the cascode rows floated
   The dummy cascodes at the ends of each row lay beyond the outer substrate rails, so their gates
   on vss were open and LVS failed. The outer rails now run under them.

Switch gate bus above the antenna ratio
   On Metal2, the on0 bus would have reached its single switch gate with no drain on the way, at
   about 660:1 against the 200:1 of the kit's antenna rule. The gate buses now run on Metal4 and
   meet the drivers' drains there. signoff runs no antenna rules, and the kit's antenna deck passes
   both drawings, because it takes the diode from the finished net.

Implant notch and narrow metal beside the DAC drivers
   The drivers' substrate tie sat 0.3 um from an array rail and left a pSD notch (pSD.b), a via pad
   on a gate strap left a Metal1 notch beside the gate bar (M1.b), and stacked pads on neighbouring
   cascode columns came 0.18 um apart on Metal2 (M2.b). The driver rail is now on the array rail's
   line, the via levels keep 0.275 um from the bars, and the pads stand upright and 0.15 um higher.

Compensation short of the extracted node
   With both blocks extracted, the divided node carries about 56 fF of wiring (22 fF in the divider,
   24 fF in the DAC, 10 fF estimated between the blocks) instead of the 20 fF estimated, so the node
   grew to about 0.95 pF and Ctop (1.82 pF) was 1.93 times it. The flag latency at ss_cold rose from
   5.181 to 5.194 ns (latency bench at ss_cold, 2026-12-26, working tree of commit d986fb3 with the
   divider and DAC drawn, extracted core, divider and DAC). Ctop is now 35.5 um a side (1.89 pF), in
   the divider and in the core fixture, and the latency at ss_cold is 5.177 ns (same bench, commit
   125a034).

Whole front end
---------------

Power over the limit
   The first whole-circuit power run printed 262.5 uW at tt against 250 uW, with 85 uW from the
   rail and 177 uW from vdd. The comparator and SR latch drew 112 uA against a 70 uA budget, and the
   bias and V-to-I converter 25 uA against 15 uA. After the comparator was resized for offset, the
   first whole signoff run printed 320.9 uW.

   Cause: most of the comparator's charge went into a crowbar. The 16 um stage 2 tail, switched on
   hard by a fast clkb, pulled the latch node up while fn and fp still held the 8 um reset devices
   on, and the precharge devices recharged the channel charge of a 4 x 20 um input quad every cycle.

   Fix: clkb is now driven from clki through a weak, long pull-down, so the stage 2 tail opens over
   about 0.2 ns while the reset devices turn off; the quad, the tails, the latch and the reset
   devices were narrowed. Power is 233.4 uW at tt (schematic, power bench), with offset sigma at
   most 2.56 mV (ff_hot, 40 samples). The delay stretch goal at ss_cold moved from 0.68 to 1.04 ns.
   Each attempt is recorded in "Attempts on the power row".

Power margin too small for the drawn core and the logic
   At 233.4 uW the power row left 16.6 uW, while the logic of the third step needs about 9 uW and the
   drawn core's wiring about 0.36 uW a switched femtofarad. The rail load was the largest single
   share (85 uW through two 30 kOhm dividers). The unit resistor is now 15 kOhm, with the DAC sinks
   lengthened to keep their current density: 198.4 uW at tt (power bench, 2026-12-25, commit a94db78, schematic). The
   attempt is recorded in "Attempts on the power row".

Ready and logic
---------------

Ready count set from the start-up bench
   The detector rises once the copy of Iref through 11 Ru passes VREF, while the reference still has
   up to 9 % to go. In the start-up bench the reference reached 1 % of its final value 274, 311 and
   493 ns after the detector at tt, ss_cold and ff_hot (supply ramp) and 147, 128 and 16 ns after it
   (bias restarted from zero current; startup bench, schematic, 2026-12-25, commit f005a32). At ff_hot the V-to-I loop
   still recovers from the end of the reference's ramp. The count of 32 edges used while the logic was
   written covered none of these cases, so it is 128 edges, which with the two edges of the detector's
   synchroniser give 520 ns. The rows ready_cover and ready_cover_restart held the settling to 508 ns,
   three edges less, so that one decision fits after it. They now hold the slack of the count, read
   from the RTL, over the settling to 1 % of VREF / Rvi, and take one period less for refgood rising
   just ahead of an edge (504 ns); the settling at ff_hot is 484 ns against that target (start-up
   bench, 2026-12-26, commit e421eed).

Idle logic by nodesets did not hold
   The power bench starts the transistor-level logic in its idle state after the ready count, since
   the count itself would take 130 periods of the whole circuit. A .nodeset on every flip-flop's Q was
   lost in the operating point's gmin stepping, and every flip-flop came up cleared, with ready low and
   the clock gate open. tools/idle_state.py now takes the idle state from an Icarus run of the
   synthesised netlist and writes .ic lines on each storage cell's state nodes. It finds those nodes by
   simulating each kit cell alone in both states, so it serves any flip-flop or latch of the kit and
   not only one cell whose inner names it knew. The bench checks that ready stays high and the gated
   clock stays parked, and voids the run otherwise. A reset in the bench's own transient would reach
   the idle state without .ic lines, but ready rose only at 529 ns and 600 ns took 32 min of CPU at tt.

Power run at ss_cold stuck in its operating point
   The power bench with the idle logic did not finish at ss_cold in 20 min. At -40 C the stack nodes
   inside the logic's cells are held only by about 1e-16 S of leakage, and ngspice's default sparse
   solver pivoted round those rows and filled the matrix of the logic alone from 43,000 to 200,000
   entries, so each factorisation of the dynamic gmin stepping took about 60 s instead of 0.4 s at tt.
   The .ic lines were not the cause: without them the operating point took as long. The bench now
   runs with KLU, which takes 29 s for the whole operating point and finds the same node voltages
   within 1 uV, and the whole run takes about 200 s at each corner. With the 1 Tohm rshunt that every
   run now carries, sparse 1.3 finished the ss_cold run in 245 s, but at tt its gmin and source
   stepping failed and the run fell back to a transient operating point, so the bench keeps KLU.

XSPICE devices cut trtol to 1
   With any XSPICE device in the circuit, ngspice cuts trtol from 7 to 1. 300 ns of the read-out bench
   took 159 s of CPU at tt, and 111 s with ``set xtrtol=7`` (read-out deck, tt, 2026-12-25, commit dfda905). The
   configuration's spice init sets xtrtol to 7, so the benches with the logic in Icarus run at the
   value every other bench runs at.

Vectors of the cosimulated logic reversed
   d_cosim passes the nodes of each list to the Verilog vector from its top bit down, so a list written
   from bit 0 up swapped the clock with code3 and the read-out bench saw ready follow rst_n. A stub
   module with one asymmetric output showed the order; the lists now run from the top bit.

Stop condition left armed after a resume
   The read-out bench stops the transient when ready rises, raises test and resumes until done. The
   first condition stayed armed and stopped the run again at once. The bench deletes it before it
   sets the second.

Time reversal in the cosimulation at ss_cold
   The read-out bench at ss_cold stopped at 2.23 us with "Error: time reversal" from the Icarus shim:
   ngspice had rejected a step after the logic had advanced, and asked for a time 6 ps earlier. The
   shim carries on when the step back is under one tick of the Verilog time precision, which was 1 ps
   in the RTL. The RTL and the cosimulation wrapper now use a 10 ps precision, that of the kit's cell
   models, which no timing of the logic comes near.

Brown-out window took in the flag that rises with ready
   With the slow clock the steps are up to 10 ns long, and the window in which flag must stay low
   ended on ready's rise, so its last interval held the flag that rises with ready and the bench
   printed early_flag = 1. The samples of that run (tt) show flag low over the whole window. The
   window now ends 5 ns before ready rises.

Second read-out case ran to the end of its window
   The read-out bench with test raised before ready printed code 6 but ran the whole 4 us window, 1000
   edges and 22.8 min of CPU at tt, because its stop at done was armed only after the transient had
   ended. Each read-out bench now arms its own stop before the run that needs it, and the shared
   control file only decodes sdo; the case takes 819 s in CI.

CI over its 30 minutes
   The first clean-clone CI run with the logic took 33.4 min. signoff starts the benches in the order
   of the rows, so the second read-out case, the last of the project's own rows, started 9 min after
   the first, and the planted Rvi fault reran the trip bench at three corners (about 4.5 min) after
   every row had finished. The second read-out case and the power-up cases now lead the project's
   rows, and the Rvi fault is caught by the detector_ratio row of the 16 s start-up bench, which sees
   the ratio of Rvi to Ru directly. The next runs took 25.0 and 23.9 min.

   With the divider and DAC extracted and the power bench at three corners, a clean-clone run took
   29.4 min (commit 002e000): the second read-out case still started 9.4 min into the rows and ran
   16 min, about 20 % longer than with the schematic DAC. The read-out benches had their internal time
   step held to the 20 ps print step, which ngspice takes as the step ceiling when none is given,
   although 89 % of their time is the loading of the device models at each point. With a 50 ps
   ceiling they take 750 s instead of about 900 s at each corner and read the same code 6.

Planted Rvi fault stopped applying
   Moving every unit resistor to 115.805 um changed the lines that the planted Rvi fault patches, so
   the front end's faults check failed with a rejected hunk in the clean-clone run of commit 49d4ca1.
   The patch now names the new length, and the fault is caught again.

Planted DAC fault outside the trip search
   The first circuit fault planned for the model, one of the four fixed DAC units left out, moves
   every trip point by 5 mV, but the trip search looks only 4 mV either side of the threshold, so the
   trip bench printed no figure and the run failed rather than missed its row. signoff does not count
   that as a catch. The planted fault is a mistyped Rvi unit instead, which moves the model's DAC gain.

Logic bench read one code low with the shorter step wait
   With the sequencer waiting three time constants after a one-code step instead of five, the
   logic bench failed its 15 cases 0.1 mV above a threshold: the model of the analog side, with the
   divided node's 32.3 ns of ss_cold, still had 0.15 to 0.2 mV of the 5 mV step left when the
   samples were taken, so each of those cases read the code below. The shorter wait leaves by design
   up to 0.25 mV of a step, against the 2.5 mV between a forced level half a step from the
   thresholds and either threshold. The cases now sit 0.1 mV beyond that residual (0.35 mV above the
   threshold) and still fail with a wait one time constant short (STEP_EDGES of 20 gave 15 failures).

Benches
-------

CI over its CPU budget on a slower machine
   The clean-clone CI run of 2026-12-27 at commit 67699f6 took 193.2 min of CPU and 31.0 min wall,
   against 116.6 min and 19.2 min at commit 442031f with the same benches. The machine ran single
   benches at 1.4 to 1.9 times the CPU of the CPU table, so the budget of 180 min held only on a
   faster machine, with 35 % margin. No fix is in yet. The benches need their clock edges cut
   further, or the margin has to be measured on the slowest machine that CI uses.

Latency probes in one transient disagreed at ff_hot
   To save the operating point and the discarded first edge of each probe, the nine probes of a
   latency step were run one clock period apart in one transient, the shunt returning to its low
   level between them. At tt and ss_cold the latency moved by under 9 ps, but at ff_hot the step from
   0 to 105 mV at code 15 left the compensated divider a residual of a few millivolts, and the probe
   at the end of the bisection (4.61 ns) was taken by the second edge while the same step time in
   the bisection had not been, so the search stopped with an error. Each probe again starts from its
   own operating point (latency bench, ff_hot, 2026-12-26, commit af62aa2).

Free-running fast clock cut every step
   The first bench clock that runs the logic's reset and ready count at 1 GHz ran for the whole
   transient, and every edge of a pulse source is a breakpoint, so the brown-out run with the shunt at
   1.5 times the threshold had taken 760 s of CPU at tt when it was stopped, against 393 s for the
   whole run before. The fast clock now gives exactly the pulses that the count needs, and the run
   took 257 s (brown-out bench, tt, 2026-12-26, working tree of commit c826f23, extracted core,
   divider and DAC).

Bridges that followed the supply stopped the brown-out run
   The logic's input bridges switch at half the nominal supply, so during the dip to 0.5 V every
   analog output reads low and ready clears whatever the detector does. Bridges shifted by half the
   supply's departure from its nominal value made the logic see the dipped levels, but the SR latch
   and the detector then sat near the shifted threshold, and both brown-out runs stopped inside the
   dip with a time step too small (at 2.81 us and 2.68 us, tt). The bench now judges the detector's
   own output against half the supply it shares with the logic (row brownout_detector), and the
   bridges keep their fixed threshold.

Detector figure on vectors that the run did not save
   The first brown-out runs with the detector figure printed no detector_low, and the rows that
   read the run were not measured: the benches saved only flag and ready, so the expression on
   v(refgood) and v(vdd) was invalid. Both brown-out benches now save refgood and vdd.

Brown-out run at half the threshold stopped in the dip
   With the ready count run ahead of the ip's clock, the dip starts at 0.76 us instead of 13.6 us,
   and the run with the shunt at half the code 15 threshold stopped 1.9 us into the dip with a time
   step too small at tt, with the bridges' fixed threshold as well. The same run with the dip one or
   half an edge later, or with a 5 ns step ceiling in place of the default 10 ns, ran through and
   printed false_flag = 0 and detector_low = 1. Both brown-out runs now carry the 5 ns ceiling
   (brown-out benches, tt, 2026-12-26, working tree of commit c826f23).

Brown-out run stopped on nets with no dc path
   With the divider and the DAC extracted, the brown-out run with the shunt at 1.5 times the
   threshold stopped at ss_cold 2 us after the dip with a time step too small, while tt ran through.
   The extractions leave nets that only capacitance holds: each rppd body, and the open sources of
   the DAC's dummy cascodes. The front end's runs now give every node 1 Tohm to ground (rshunt), and
   the run reaches its end at ss_cold (brown-out bench, 2026-12-26, working tree of commit 125a034,
   extracted core, divider and DAC, 423 s of CPU).

Stage 2 window of the noise estimate never closed
   The comparator's noise run sits at the trip point, where the outputs stay metastable near 0.64 V
   for over a nanosecond at tt, so a stage 2 window that ended when the outputs were half a supply
   apart found no end. The window now ends when the outputs' mean reaches a third of the supply, where
   the latch takes over.

Datasheet source named every drawn block
   With the divider drawn, the datasheet's generator marked every row "extracted core and divider",
   the comparator rows too, because it listed every drawn cell of the configuration. It now names
   the drawn cells that each row's run holds as extracted.

Comparison operators in ngspice control scripts
   In a .control block, ``>`` and ``<`` redirect output and input, so ``let hit = a > b`` wrote a
   file and left hit wrong. The benches use ``gt`` and ``lt``.

Vectors lost between analyses
   A ``let`` after an analysis creates its vector in that analysis's plot, so loop variables went
   stale once the next analysis made a new plot current. Each probe now copies its measurement into
   a shell variable, destroys the plots and continues in the constant plot.

Crossings configuration without the detector
   The crossing runs' configuration listed the blocks of the macro from before the reference-good
   detector was added, so every whole-circuit bench in it stopped on an unknown subcircuit and
   `make crossings` exited 1. The detector is now in its list of cells. The crossings tool also
   stopped on the first corner whose signoff sim exited 1, which it does for a missed row as well,
   so a stretch row left no table. It now stops only when a run left no reports, and the table shows
   each miss.

Make run on a fresh clone found no GDS
   `make run` simulates the extracted core, but it did not draw the layout, and on a fresh clone every
   code stopped at the missing build/gds/core.gds; `make test` needed the Python packages that only
   `.ci/run` installed. Both targets now build the Python environment (build/venv, redone when its
   package list is missing) and their inputs first.

Kickback at the offset bench's source
   The comparator's kickback through the 6.7 kOhm source made the node difference 0.85 to 1.15
   times the source difference, and a coarse ramp lagged by about 1.2 mV. The comp_offset record holds
   the node difference sampled just before each edge.

Offset bench's fine pass placed by a gain that the divider broke
   With the core fixture built from the divider itself, the divider's unit mismatch offsets the
   divided nodes from the source by about 0.43 mV sigma, while the fine pass of comp_offset was
   placed by the node value converted back through the ramp's gain. A misplaced fine pass left only
   coarse points about the crossing in the record, and the figure came out at coarse resolution with
   no error. Each pass is now placed by the source value of its pass's last low decision, in three
   passes (3, 0.5 and 0.085 mV a period over 38 edges, against 48 before), and only the fine pass goes
   to the record, so a fine pass that misses the crossing fails the run. Over 40 samples the sigma
   moved from 1.612 to 1.611 mV at tt, 1.573 to 1.575 mV at ss_cold and 1.963 to 1.956 mV at ff_hot,
   and the CPU a sample fell from 8.7 to 6.9 s at tt (comp_offset, extracted core and divider,
   2026-12-26, working tree of commit c826f23).

Measurements printed as figures
   ``meas`` prints ``name = value``, which reads as a figure. Measurements print to /dev/null, and
   only the echoed figures remain.

Response bench read the operating point's flag at ss_cold
   With the extracted core, the response bench counted no code at ss_cold: flag starts high from the
   operating point, and the first decision (edge at 0.5 ns) reached flag only at about 2.3 ns, after
   the bench's low window had opened at 1.5 ns. The window now opens at 3 ns, before the second edge,
   and all 16 codes pass at ss_cold and tt (response bench, 2026-12-25, commit 803b473, extracted core). The row
   itself is judged at tt only.

The planted DAC swap sat on the response bench's edge
   With the comparator resized for power, the whole signoff run reported that the planted fault
   (the weight-2 and weight-4 units on each other's drivers) no longer failed trips_all_codes. The
   fault moves eight codes by exactly 10 mV, and the response bench stepped the shunt 10 mV under and
   over each threshold, so each faulty code sat on the bench's edge and the sign of a 0.2 mV
   systematic trip error decided whether it was seen. The bench was also too loose for its row: a
   code could trip at its neighbour's threshold and pass. The response bench now steps one step
   (5 mV) under and over each threshold, so every code must trip inside its own step; the planted
   fault then fails at eight codes (the fault's response run at tt, schematic, 2026-12-25, commit 9d35ddc) and
   the design still trips at all 16.
