Design review
=============

The plan was reviewed against the specification before design work started, and the findings below
were folded into the architecture. A second reading of the plan added the cases R1 to R4, a review of
the changed plan added the findings 12 to 15, and a review of the first circuit added C1 to C4. A review of the plan beyond the binding rows (the
stretch rows and every block drawn) added the findings 16 to 25, and the drawing of the divider and
DAC added D1 to D6. A reading of every bench behind the rows added V1 to V8, cases that a bench could
not fail on the point that its row claims. Each row names the test or run that covers the case, or the step of the work
that brings it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The V-to-I mirror ran at unequal drain voltages (pass device near VDD - 0.5 V, copy near
       0.15 V), so the copy was 1.5 to 4.5 % low and followed VDD.
     - serious
     - The pass device sits under a cascode whose gate is the same vcp as its copies, and the DAC
       reference is cascoded exactly like the output units.
     - trip bench at code 15 at ss_cold (1.08 V) and ff_hot (1.32 V)
   * - 2
     - With a plain divider the sense node lags the pin by about 0.7 ns at ss_cold, and a 0 to
       105 mV step at code 15 flags after about 6.8 ns.
     - serious
     - A cmim across each top resistor of twice the node capacitance, with the node capacitance
       dominated by a linear cmim.
     - latency bench: steps of 10 mV about the 20 and 95 mV thresholds and 0 to 105 mV, every corner
   * - 3
     - A fixed set of step phases can miss the worst latency by up to a grid step.
     - serious
     - Bisection of the step time over one period, down to 10 ps, at the edge where the decision
       changes: the latency is a sawtooth over the phase and peaks just after that edge.
     - latency bench; tests/test_search.py runs the same search against a synthetic front end whose
       change of edge lies early or late in the period, and fails it where there is none
   * - 4
     - The power budget left out the current drawn from the sense pins.
     - serious
     - Ru = 10 kOhm (now 15 kOhm), and the power figure counts vdd and both sense pins.
     - power bench prints power_uw with vdd_uw, sensep_uw and sensen_uw at every corner
   * - 5
     - DAC output resistance was budgeted four times too low for the common-mode range of INP.
     - moderate
     - Cascoded units with Rout x Iu >= 66 V a unit at ff_hot.
     - cm_shift bench at every corner; the dac_unit bench prints a unit's current against INP at
       every corner, held by the project's rows dac_unit_shift, dac_leakage and dac_inn_current
   * - 6
     - Test mode could read stale or false samples after a code change.
     - serious
     - Steered units only; the sequencer waits, votes 3 of 4 and shifts out a trip bit.
     - readout bench at every corner (row test_readout); seq_bench cases for code 0 with and without
       a trip, a flag high on 2 of 4 samples, and rst_n pulsed mid-sequence; its behavioural front end
       has the three-edge latency and a 30.6 ns lag of the threshold after a code change
   * - 7
     - At minimum length the latch regenerates in weak inversion at ss_cold and the input pair
       lacks headroom.
     - serious
     - Input L >= 0.5 um and latch lengths with Vthn + abs(Vthp) <= 0.9 V at ss_cold.
     - comp_delay bench at ss_cold
   * - 8
     - Offset reaches 3 mV at ff_hot through L mismatch of short inputs and a weak second stage.
     - serious
     - Input L >= 0.5 um and a second stage whose input-referred offset is below 1 mV.
     - comp_offset bench, 40 seeds at each corner
   * - 9
     - Whole-circuit trip points by long ramps would take most of the CI time.
     - moderate
     - Trip points from windows of six shunt levels, one a clock edge after an operating point,
       narrowed from 1.6 to 0.1 mV; bench CPU time recorded.
     - CPU time of each bench at ss_cold in the README
   * - 10
     - FLAG is undefined while the reference starts, so a live rail trips at every power-up.
     - moderate
     - A ready detector holds FLAG low until the DAC reference has settled.
     - powerup bench at every corner (row powerup_quiet); brownout and brownout_high benches
   * - 11
     - Unequal capacitance on INP and INN turns the common-mode kick at each edge into a
       differential error.
     - moderate
     - INN carries a copy of every device and capacitor that faces INP.
     - trip bench (every code) and comp_offset bench
   * - R1
     - No row ties the drawn comparator's systematic offset to the trip point, and a delay test at
       +2 mV in the favoured direction passes a core that trips several mV off.
     - serious
     - comp_delay first finds the core's own trip point, then applies the overdrive beyond it in
       both directions and reports the slower delay. Trip and cm_shift will run on the extracted
       core once it is drawn.
     - comp_delay bench; trip and cm_shift benches on the extracted core
   * - R2
     - The sequencer clocked at 250 MHz in normal mode uses up the power margin.
     - serious
     - The logic's clock is gated off outside test mode, and the idle logic is part of the power
       bench as the kit's transistor-level cells.
     - power bench (row power); seq_bench checks that the gated clock stops when idle
   * - R3
     - A sequencer that does not wait for ready reads a wrong code soon after power-up.
     - serious
     - The sequencer holds code 15 until a synchronised ready is high and restarts when it falls.
     - seq_bench cases for ready rising late and falling mid-sequence; readout_late bench (row
       test_readout_late)
   * - R4
     - Ready at 5 % lets a 91 mV shunt trip at code 15 while the reference settles.
     - moderate
     - Ready rises only once the reference is within 1 % and a fresh decision has been made.
     - powerup bench with the shunt 4 mV under the 95 mV threshold at every corner (row
       powerup_quiet); startup bench (rows ready_cover and ready_cover_restart)
   * - 12
     - With the logic's clock stopped outside test mode, a tester that drops test after done leaves
       the DAC at the read-out code, and a test raised after ready is never seen if the clock gate's
       enable uses only the synchronised test.
     - serious
     - The gate's enable is the raw test pin OR the synchronised test OR a busy bit OR NOT ready; the
       clock runs on leaving test mode until the DAC follows the CODE pins, and the CODE path is
       combinational in normal mode.
     - seq_bench cases for test raised after ready, dropped mid-sequence and after done, and a second
       read-out without reset; readout bench
   * - 13
     - A ready counted only from rst_n misses a brown-out, and a warm reset blinds FLAG for the whole
       count.
     - moderate
     - A reference-good detector (a copy of Iref through 11 Ru against VREF) and a short count after
       it; the detector falling clears ready and the count at once.
     - brownout and brownout_high benches (rows brownout_quiet, brownout_blind and brownout_flag);
       warm_reset bench (row warm_reset_flag); seq_bench checks the count
   * - 14
     - A count of 2^11 edges before ready puts 2,051 periods ahead of every read-out and of the power
       bench's window, about an hour of CPU a corner.
     - serious
     - The short count of finding 13; whole-circuit benches start with the detector up, and the count
       is shown in Icarus and in a power-up bench.
     - CPU of the whole-circuit benches with the logic, recorded in the README
   * - 15
     - The clock-gating cell, the FLAG AND and the first synchroniser stage take about 9 of the
       16.6 uW that the first circuit left in the power row, leaving about 22 fF of switched wiring
       for the drawn core.
     - moderate
     - Power was found in the design before the core was drawn: the unit resistor went from 10 to
       15 kOhm, and the power bench printed 198.4 uW at tt on the schematic.
     - power row on the extracted core with the idle logic on transistors
   * - C1
     - The start-up bench timed the reference current to 1 % of its own final value, so it could not
       tell a right end state from a wrong one, and it passed unchanged with the bias's start-up
       device removed.
     - moderate
     - A second run starts from the bias's zero-current state with the supply up, and both runs print
       the feedback node against VREF and the bias current at the end. Without the start-up device
       the bias stays at zero current at ss_cold, so the device stays.
     - startup bench: rows startup_end, restart and bias_end at every corner; the run without the
       start-up device is recorded in the design notes
   * - C2
     - 233.4 uW left 16.6 uW in the power row for the drawn core's wiring and the logic.
     - moderate
     - Unit resistor 15 kOhm (see finding 15).
     - power row; the attempts are recorded in "Attempts on the power row"
   * - C3
     - The trip and latency benches were over their CPU budgets (371 and 231 s at ss_cold), each probe
       redoing the whole operating point, and their loops opened in one included file and closed in
       another.
     - moderate
     - A trip window holds six shunt levels, one a clock edge, after one operating point; the
       latency search bisects the step time directly. Each loop is whole in its own file.
     - CPU of each bench at ss_cold in the README; tests/test_search.py on a synthetic front end
   * - C4
     - `make run` took over 6 minutes on one core and printed nothing until its final table.
     - minor
     - It sweeps the 16 codes as separate runs on every core and prints each code as its run ends.
     - tests/test_trip_table.py, with a stand-in for signoff on PATH
   * - 16
     - The drawn V-to-I converter cannot have its loop opened: the cell closes fb to sense inside
       itself, and vtoi_loop opens the loop on an inner subcircuit that a flat extraction does not
       contain, so the phase margin would be judged on the schematic while it reads as extracted.
     - serious
     - The drawn leaf is the open-loop cell with fb and sense as ports, labelled on metal; the loop
       is closed in the macro and in each bench that holds the converter.
     - Brought by the drawing of the V-to-I converter: vtoi_loop on the extracted cell, the locked
       row of its own configuration (pending row vtoi_layout)
   * - 17
     - A larger Ru slows the ready settling (ready_cover 493.4 ns at ff_hot against 508 ns), because
       the op-amp's unity-gain frequency falls with Ru.
     - serious
     - When Ru grows by k, the op-amp's tail becomes a copy of k pass units. Ru was not changed in
       the comparator step, because the power it frees (about 19 uW for 15 to 20 kOhm) does not buy
       the offset stretch row ("Attempts on the offset stretch row", "Analysis of the limit").
     - ready_cover and ready_cover_restart at every corner
   * - 18
     - A node time constant past about 36 ns lengthens the read-out benches and pushes CI over its
       budget.
     - serious
     - The time constant stays under 36 ns: Ru is unchanged and the node's time constant is now
       27.2 ns. A larger one would make the sequencer wait five time constants after code 15 and
       three after each step.
     - CI wall time of the clean-clone run in the README; readout rows at every corner
   * - 19
     - The model bench reads a DAC sink's gm/Id by its hierarchical name, which a flat extraction of
       a drawn DAC does not have.
     - serious
     - gm/Id comes from a schematic unit (ip/dac_unit.sp) included ahead of the netlist and biased
       from the DAC's own gate and cascode lines; every other DAC figure comes from the extraction.
     - model bench with the DAC drawn (row model_agreement at tt)
   * - 20
     - The stretch item and the drawing of every block did not fit one work item.
     - serious
     - Four items: the comparator and core redraw; the divider and DAC; the V-to-I converter, bias
       and detector; the new modes.
     - each item's landing
   * - 21
     - A first draft of the block limits files left ff_hot without its sense common mode and with
       typical capacitors.
     - moderate
     - The files repeat the specification's three corners in full.
     - `signoff validate` on each of the seven limits files (all valid, 2026-12-25, a commit lost before it landed)
   * - 22
     - Ctop, sized for 145 fF of comparator input, stops matching a larger quad, and a step at
       code 15 loses most of its first-edge overdrive.
     - moderate
     - Ctop stays twice the node's total capacitance whenever the comparator's input capacitance
       changes. The comparator's input, measured against a slow ramp with the clock running (design
       notes), made the node 0.91 pF, and the extracted wiring of the divider and DAC 0.95 pF, so
       Ctop is now 1.89 pF.
     - latency row at every corner
   * - 23
     - Cutting the bias current gains about 1.4 uW and costs the pass device's headroom at ss_cold.
     - moderate
     - The bias is not a power lever.
     - none needed
   * - 24
     - The core fixture gave each comparator input 10 kOhm and 0.49 pF, while the divided node has
       about 0.77 pF to ground and 2.0 pF to the pin, so the kick in the stretch rows' benches was
       about six times the real one.
     - moderate
     - Each input of the fixture now has 10 kOhm from its source, a 0.77 pF cmim to vss and a 2.0 pF
       cmim from a pin node driven at 1.5 times the Thevenin voltage.
     - comp_delay and comp_offset (a commit of 2026-12-25 lost before it landed)
   * - 25
     - The plan's V-to-I row counts 16 PMOS 8/4 um units; the netlist has 17, the op-amp's tail copy
       included.
     - moderate
     - The tail copy joins the interdigitated row.
     - Brought by the drawing of the V-to-I converter: its LVS (pending row vtoi_layout)
   * - D1
     - A drawing script can wire one unit of a DAC weight to another bit's switch, which moves two
       weights and no schematic.
     - serious
     - The steered units take their switch nets from one table in layout/dac.py, and LVS compares
       the drawn DAC with its schematic.
     - planted fault tests/faults/dac_layout_fault.patch (one weight-8 unit on the bit-2 switch
       nets), caught by the LVS of signoff/dac.toml
   * - D2
     - The power bench with the idle logic did not finish at ss_cold in 20 min, so supply power was
       known at tt and ff_hot only.
     - moderate
     - The inner stack nodes of the logic's cells are held by leakage alone at -40 C, and ngspice's
       default sparse solver filled the matrix almost fourfold round them (250 s for the operating
       point). The bench uses KLU (29 s), and the front end's runs give every node 1 Tohm to ground.
     - power bench at tt, ss_cold and ff_hot (rows supply_current and sense_current)
   * - D3
     - The datasheet gave no supply current at the corners, no input current of the sense pins and
       no error for a mismatch of the Kelvin traces.
     - moderate
     - The power bench prints each supply's power and current and each sense pin's dc current at
       codes 15 and 0, and the datasheet's supply table is generated from it.
     - power bench at every corner; datasheet section "Supply"
   * - D4
     - tools/idle_state.py knew the inner node names of one flip-flop cell and failed on any other.
     - moderate
     - The tool finds each storage cell's state nodes by simulating the kit cell alone in both
       states, with its pins from the Liberty. Reaching the idle state by a reset in the bench's own
       transient was tried and costs about 32 min of CPU at tt (ready at 529 ns).
     - tests/test_idle_state.py (a flop cell and a refused scan flop); power bench
   * - D5
     - tools/netlist_spice.py parsed Verilog by hand to write the logic as SPICE.
     - minor
     - OpenROAD's write_cdl with the kit's CDL writes the netlist (flow/logic_spice.sh); the script
       only puts the ports in the benches' order, with the supplies, and checks each once.
     - tests/test_logic_spice.py; make logic; power bench
   * - D6
     - The model's noise left out the precharge kT/C of fn and fp and the second stage.
     - minor
     - Both are estimated from the comparator's transient at the trip point: fn's capacitance from
       the charge the pair draws over the window, and stage 2's pair noise from its gm over its own
       integration, each over stage 1's gain.
     - model bench (figures noise_precharge_uv_est and noise_stage2_uv_est)
   * - V1
     - ready_cover held the start-up bench's settling to a typed 508 ns, which did not follow the
       ready count in the RTL, while the power-up and brown-out benches run a 10 MHz clock: with the
       count cut from 128 to 64 edges every row still passed.
     - serious
     - gibrel/cover.py reads READY_EDGES from the RTL and prints the count's slack over the
       settling (504 ns at 250 MHz, one period less than before for the phase of the first edge), and
       the rows ready_cover and ready_cover_restart hold the slack at zero or more.
     - planted fault tests/faults/ready_count_short.patch (64 edges), which fails ready_cover at every
       corner (slack -236 ns at ff_hot)
   * - V2
     - In the brown-out runs the logic's bridges switch at a fixed 0.6 V while vdd dips to 0.5 V, so
       every analog output reads low and ready clears whatever the detector does: a detector whose
       output stays high passed brownout_quiet and brownout_blind.
     - serious
     - The brown-out benches judge the detector's own output against half of vdd through the dip
       (row brownout_detector). Bridges that followed the supply stopped the runs inside the dip
       (design notes, "Bridges that followed the supply stopped the brown-out run").
     - tests/faults/refgood_stuck_high.patch applied to a copy: the brown-out bench at tt printed
       detector_low = 0 (2026-12-26, the benches of commit 9f1c9f7); it is run by hand, since it
       would add a 4 min run to CI
   * - V3
     - The port table gives FLAG 20 fF, while the benches behind flag_latency, trips_all_codes and
       power loaded it with one kit flip-flop input (1.55 fF in the kit's Liberty).
     - moderate
     - front_end.sp and the power bench add 18.45 fF beside the flip-flop's input.
     - latency bench: 57 ps more at tt and 84 ps more at ss_cold (2026-12-26, working tree of commit
       c826f23); flag_latency, trips_all_codes and power at their corners
   * - V4
     - The start-up bench measured each settling against the run's own last value of iref, so a
       bias that never started settled at its leakage: released from zero current with its start-up
       pull-up off, the bias printed restart_us = 0.00116 us at ss_cold.
     - serious
     - Each settling of iref is measured against VREF over ten kit rppd units sized as Rvi, outside
       the circuit, in the same run and at the same corner.
     - planted fault tests/faults/bias_startup_pullup.patch, which fails restart at ss_cold (19.9 us)
   * - V5
     - The transistors' trip errors at tt lie within about 0.4 mV of zero, so a model with none of its
       terms met the specification's 1 mV agreement.
     - moderate
     - A row of the project's own, model_agreement_terms, holds the agreement to 0.2 mV at tt.
     - tests/faults/model_no_terms.patch applied to a copy: the model bench at tt printed agree_mv =
       0.4 and missed model_agreement_terms (2026-12-26, the model of commit 9f1c9f7); run by hand,
       since the model bench takes about 4 min of CPU
   * - V6
     - divider_match is zero in its static half by construction: identical nominal units and a
       capacitance-only extraction.
     - minor
     - The row's text says so, and that it judges the dynamic symmetry of the layout; the units'
       random mismatch is the model's.
     - signoff/divider.toml, row divider_match
   * - V7
     - The core fixture typed the divider's values again (an rppd for Ru in parallel with 2 Ru, the
       node and compensation cmims), and Ctop was edited in both files at each change.
     - moderate
     - The fixture instantiates the divider subcircuit, driven at its pins, so the extracted divider
       stands in it in the front end's configuration.
     - comp_delay at tt and ss_cold within 0.1 ps of the typed fixture, comp_offset sigma within 0.04
       mV (2026-12-26, working tree of commit c826f23)
   * - V8
     - The sequencer's waits were a typed count of five time constants of 27.2 ns, while the divided
       node settles with 32.3 ns at ss_cold, and no row followed the node's time constant.
     - moderate
     - The waits are counted from the node's time constant at ss_cold (five after loading code 15,
       three after a one-code step), and the settle bench with gibrel/cover.py holds each wait's slack
       over the measured time constant at zero or more (rows settle_load and settle_step).
     - settle bench at every corner; seq_bench, whose cases 0.35 mV above each threshold fail with a
       step wait one time constant short
