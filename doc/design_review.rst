Design review
=============

The plan was reviewed against the specification before design work started, and the findings below
were folded into the architecture. A second reading of the plan added the cases R1 to R4. Each row
names the test or run that covers the case, or the step that will bring it.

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
     - Coarse grid over one period, then bisection of the step time to 10 ps at the edge where the
       decision changes.
     - latency bench; tests/test_search.py runs the same search on a sawtooth whose peak lies
       between grid points
   * - 4
     - The power budget left out the current drawn from the sense pins.
     - serious
     - Ru = 10 kOhm, and the power figure counts vdd and both sense pins.
     - power bench prints power_uw with vdd_uw and rail_uw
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
     - steered units in the DAC now; the sequencer and its readout bench are not built yet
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
     - Trip points by bisection, an operating point and three clock edges a probe; bench CPU time
       recorded.
     - CPU time of each bench at ss_cold in the README
   * - 10
     - FLAG is undefined while the reference starts, so a live rail trips at every power-up.
     - moderate
     - A ready detector holds FLAG low until the DAC reference has settled.
     - not built yet (ready detector and its power-up bench stand in the pending list)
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
     - comp_delay bench; the extracted-core runs are not built yet
   * - R2
     - The sequencer clocked at 250 MHz in normal mode uses up the power margin.
     - serious
     - The sequencer's clock will be gated off outside test mode, and the idle sequencer will be
       part of the power bench.
     - not built yet (sequencer)
   * - R3
     - A sequencer that does not wait for ready reads a wrong code soon after power-up.
     - serious
     - The sequencer will hold at code 15 until a synchronised ready is high and restart when it
       falls.
     - not built yet (sequencer, readout bench with late ready)
   * - R4
     - Ready at 5 % lets a 91 mV shunt trip at code 15 while the reference settles.
     - moderate
     - Ready will rise only once the reference is within 1 % and a fresh decision has been made.
     - not built yet (ready detector, power-up bench with the shunt 4 mV under the 95 mV threshold)
