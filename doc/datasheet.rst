Gibrel datasheet
================

Gibrel is an overcurrent trip front end for the core rail of an accelerator, built in IHP SG13G2 on
sg13_lv devices. At every rising edge of a 250 MHz clock it compares the voltage across the rail's
sense shunt with a 4-bit threshold of 20 to 95 mV in 5 mV steps, and FLAG rises within one clock
period plus 2 ns of a crossing. In test mode it steps the threshold down from 95 mV and shifts out
the first code that trips, which lets a production tester read the trip point of each die.

Design
------

Each sense pin is divided by two thirds in a divider of identical rppd units of 15 kOhm (Ru), one
unit on top and two below, which places the comparator inputs INP and INN between 0.6 and 0.87 V.
The units of both dividers are interleaved in one array with a dummy at each end. A cmim of twice
the node capacitance across each top unit compensates the divider, so the divided node follows a
step at the pin without lag.

A two-stage Miller op-amp drives a cascoded PMOS pass device into Nvi = 10 units of Ru and holds
VREF across them, so the reference current is Iref = VREF / (Nvi x Ru), 3.33 uA at 0.5 V. A cascoded
copy of Iref feeds the DAC's reference of Nm = 10 cascoded NMOS units, which sets the unit current
Iu = Iref / Nm. The DAC sinks four fixed units and the binary-weighted units 1, 2, 4 and 8 from INP.
A unit that is not selected is steered to a dump node rather than switched off at its gate, so the
mirror line never moves with the code. INN carries a copy of every device and capacitor that faces
INP, without its current.

The DAC current flows through the divider's source resistance of 2/3 Ru and lowers INP by
(4 + code) x Iu x 2/3 Ru, which is (4 + code) x Iu x Ru referred to the shunt. The comparator
therefore trips at

::

   V(sensep) - V(sensen) = (4 + code) x VREF / (Nvi x Nm) = (4 + code) x 5 mV

which is 20 mV at code 0 and 95 mV at code 15. The threshold is VREF times a ratio of counts of
identical units, and neither the absolute value of Ru nor its temperature coefficient enters it. The
comparator's own offset adds to the threshold, multiplied by 3/2 when referred to the shunt.

A fully differential double-tail dynamic comparator decides at every rising clock edge. Its first
stage is a cross-quad of NMOS input devices in common centroid on a clocked tail, with PMOS
precharge of its outputs fn and fp. The second stage is a cross-coupled latch on a PMOS tail
switched by the inverted clock. Its outputs are reset low by NMOS devices driven from fn and fp, so
it needs no clocked reset devices. The comparator has its own clock driver. An SR latch of NOR gates
holds the decision while the comparator resets, and a buffer drives its output. An inverter on each
latch input gives both comparator outputs the same load at every edge.

A constant-gm bias with a start-up device biases the op-amp, the cascode gates and the
reference-good detector. The logic (ready count, test sequencer, clock gate, code select and the
FLAG gate) is synthesised on the kit's standard cells. The blocks are connected as follows.

::

             +------------+ inp        +-------------+ outp +----------+ flag_latch +-----+
   sensep -->| divider    |------+---->| comparator  |----->| SR latch |----------->| AND |--> flag
   sensen -->| Ru, 2 Ru   |------)---->| double tail |----->| buffer   |     +----->|     |
             +------------+ inn  |     +-------------+ outn +----------+     |      +-----+
                                 |            ^ clk                          | ready
                                 | (4 + code) x Iu                           |
             +------------+ Iref |                                           |
   vref ---->| V-to-I     |----+ |                                           |
             | 10 Ru      |    | |                                           |
             +------------+    v |                                           |
                    |       +----+------+  dac_code  +-------------------------+
                    |       | DAC       |<-----------| logic                   |--> ready
                    |       | 4 fixed,  |            | ready count, sequencer, |--> sdo, done
                    |       | 1,2,4,8   |            | clock gate, code select |<-- clk, test, rst_n
                    |       +-----------+            |                         |<-- code[3:0]
                    | copy of Iref                   |                         |
             +------------+           refgood        |                         |
             | detector   |------------------------->|                         |
             | 11 Ru      |                          +-------------------------+
             +------------+

Ports
-----

The ports are those of the top level gibrel_top.

.. list-table::
   :header-rows: 1
   :widths: 12 10 20 58

   * - Pin
     - Direction
     - Level
     - Description
   * - vdd
     - supply
     - 1.08 to 1.32 V
     - Supply of every block.
   * - vss
     - supply
     - 0 V
     - Ground. The substrate is tied to vss.
   * - sensep
     - input
     - 0.9 to 1.3 V common mode
     - Kelvin pin of the shunt on the side of the supply. Its load is 3 Ru (45 kOhm) to vss and a
       share of the DAC current.
   * - sensen
     - input
     - 0.9 to 1.3 V common mode
     - Kelvin pin of the shunt on the side of the load. Its load is 3 Ru (45 kOhm) to vss.
   * - vref
     - input
     - 0.5 V
     - Reference voltage. It drives only gate inputs, of the V-to-I op-amp and of the detector.
   * - clk
     - input
     - CMOS, 250 MHz
     - Each rising edge starts a decision. The logic takes its clock from clk through a clock gate.
   * - code[3:0]
     - input
     - CMOS, static
     - Threshold of 20 + 5 x code mV at the shunt in normal operation.
   * - test
     - input
     - CMOS
     - High selects test mode. It is synchronised inside, and its raw level starts the logic's
       clock and drops the sequencer's control of the DAC.
   * - rst_n
     - input
     - CMOS
     - Asynchronous active-low reset, released through a two-flip-flop synchroniser.
   * - flag
     - output
     - CMOS, 20 fF
     - High when the shunt voltage exceeded the threshold at the last clock edge. Held low while
       ready is low.
   * - ready
     - output
     - CMOS
     - High once the count after refgood has run out. After a supply ramp the reference has then
       settled and one decision has passed through the synchroniser.
   * - sdo
     - output
     - CMOS
     - Serial read-out of test mode, one bit a clock period.
   * - done
     - output
     - CMOS
     - High once the read-out frame has been shifted out, until test falls.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - Supply voltage, vdd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - \-40
     - 27
     - 125
     - C
   * - Sense common mode, sensep and sensen
     - 0.9
     - 1.1
     - 1.3
     - V
   * - Reference, vref
     -
     - 0.5
     -
     - V
   * - Clock frequency, clk
     -
     - 250
     -
     - MHz
   * - Threshold at the shunt, codes 0 to 15
     - 20
     -
     - 95
     - mV
   * - Load on flag
     -
     - 20
     -
     - fF

The threshold scales with VREF. Results are given at three corners, which pair the extremes of
process, supply, temperature and common mode as follows.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 18 18

   * - Corner
     - Devices
     - Resistors and capacitors
     - vdd
     - Temperature
     - Sense common mode
   * - tt
     - typical
     - typical
     - 1.2 V
     - 27 C
     - 1.1 V
   * - ss_cold
     - slow
     - worst case
     - 1.08 V
     - \-40 C
     - 0.9 V
   * - ff_hot
     - fast
     - best case
     - 1.32 V
     - 125 C
     - 1.3 V

Results
-------

The table is generated from signoff's reports of the run that it names. Each row gives its source.
Extracted means that the bench simulated the named drawn blocks as extracted from their layouts by
Magic (capacitance only): the core (comparator and SR latch), the divider and the DAC. The bias,
V-to-I converter and detector are simulated from their schematics, with estimated wire loads between
the blocks. Schematic means that the bench holds no drawn block. Model rows come from the Python
model, whose parameters are taken from block simulations at the same corner. The logic rows come
from Icarus and from the kit's stock OpenROAD flow. Every offset is untrimmed.

Noise figures and the trip probability are estimates. ngspice has no periodic noise analysis and its
devices are silent in transient. The model therefore combines the noise of the divided nodes from
.noise, integrated up to the bandwidth of the comparator's integration window, with three terms of
the comparator taken from its transient at the trip point: the thermal noise of the input pair over
its integrated transconductance, the kT/C that the precharge leaves on fn and fp (with their
capacitance from the charge that the pair draws over the window), divided by the integration gain,
and the second stage's own pair noise over the same gain. At tt they are 113, 256, 72 and 66 uV rms
at the shunt, 296 uV in all at code 15 (model bench of |model_run|).

.. include:: datasheet_rows.rst

Characteristics
---------------

.. figure:: plots/trip_error.png
   :width: 600px

   Trip error at the shunt against code at each corner, from the trip bench (run: |run|). The plot's
   title names the netlist of the core.

.. figure:: plots/offset_histogram.png
   :width: 600px

   Comparator offset of each fixed-seed mismatch sample at each corner, from the comp_offset bench
   (run: |run|).

.. figure:: plots/delay_overdrive.png
   :width: 600px

   Clock-to-output delay of the comparator against the overdrive beyond its own trip point, slower
   polarity, at each corner, from the comp_delay bench (run: |run|). The grey markers are the
   limits of the rows.

.. figure:: plots/trip_probability.png
   :width: 600px

   Probability that one clock edge trips against the shunt voltage at code 6, typical corner, from
   the model (run: |model_run|). The noise is estimated from .noise.

.. figure:: plots/trip_yield.png
   :width: 600px

   Share of dies whose trip error lies within a limit at every code, untrimmed, from the model (run:
   |model_run|). With the comparator offset sigma measured at tt in that run (1.63 mV), 72.7 % of
   dies lie within +-3 mV at every code.

Supply
------

The power bench runs the whole front end with the synthesised logic as the kit's transistor-level
cells in its idle state, at code 8 with the shunt alternating between 50 and 70 mV at every clock
edge. Power and the average currents are taken over four shunt periods of the transient, and the
sense pins' dc input currents at codes 15 and 0 from operating points before it. The sense pins
carry the dividers' current and, on sensep, the DAC's, so sensep draws more than sensen, and more at
higher codes. A resistance mismatch between the two Kelvin traces adds the larger pin's current
times the mismatch to the sensed voltage, the error per ohm below. The specification's power row is
judged at tt. At ff_hot the supply power exceeds the typical figure, mostly through leakage at
125 C.

.. include:: datasheet_supply.rst

Normal operation
----------------

With ready high and test low, the DAC follows the code pins through a combinational path. Each
rising edge of clk starts a decision, and the comparator's outputs reset while the clock is low.
The SR latch keeps the last decision until a later one differs, so flag changes only after a
rising edge, by the comparator's delay (rows comp_delay and comp_delay_stretch) plus the latch and
its buffer. Each edge decides anew and there is no hysteresis. Near the threshold, noise lets
successive decisions differ with the probability shown in the trip probability plot.

A step of the shunt voltage across the threshold is decided at the first rising edge after it and
reaches flag after the comparator's delay. The worst case is a step that lands just after the
comparator's aperture at one edge, which only the next edge decides (row flag_latency). A change of
code moves INP with the time constant of the divided node (Ru in parallel with 2 Ru, 10 kOhm at tt,
on the node capacitance and the compensation cmim, about 2.8 pF): 28.0 ns at tt, 32.3 ns at ss_cold
and 24.2 ns at ff_hot, from a one-code step of the code pins with the clock held (settle bench of the
|run|, whole front end with the extracted divider, DAC and core). A new threshold settles to within
1 % of the step about 160 ns (five time constants) after the code pins change at these three
corners, and later with slow devices at the opposite ends of supply and temperature.

Test mode
---------

The tester forces the sense pins and raises test. The raw test pin starts the logic's clock at once,
and after the two-flip-flop synchroniser the sequencer takes the DAC and loads code 15. The
sequencer holds code 15 until ready, seen through its own synchroniser, is high, so test may be
raised before ready (row test_readout_late). During a read-out, flag shows the decisions against the
sequencer's code.

After each code change the sequencer waits for the DAC step to settle, then samples the latch output
on 4 edges, and a code trips when at least 3 of the 4 samples are high. Code 15 may be loaded from any
code, so its wait of 44 edges covers five time constants of the divided node at ss_cold (41 edges of
4 ns against 5 x 32.3 ns). Every other code is reached by a one-code step of 5 mV at the shunt, and its
wait of 28 edges covers three time constants (25 edges), which leave 0.25 mV of the step against the
2.5 mV between a forced level half a step from the thresholds and either threshold. Each wait includes
the three edges that FLAG needs to reach the sequencer (the deciding edge and the two flip-flops of
its synchroniser). The sequencer steps down one code until a code trips or code 0 has been measured,
so a read-out of code k measures for 48 + (15 - k) x 32 edges, 1.34 us for code 6 at 250 MHz. With
52.5 mV forced (row test_readout), codes 15 to 7 do not trip and code 6 (50 mV) does. A level within
0.25 mV above a threshold may read one code low. This holds at tt, ss_cold and ff_hot. With slow
devices at 1.08 V and 125 C or at 1.32 V and -40 C the settling after a code change is slower, so a
level further above a threshold can read one code low there, most after code 15 is loaded.

The result is then shifted out on sdo, one bit a clock period, each bit changing at a rising edge.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Period
     - sdo
   * - 0
     - Start bit, always 1.
   * - 1
     - Trip bit, 1 when a code tripped and 0 when not even code 0 tripped.
   * - 2 to 5
     - Code, most significant bit first. It is 0 when the trip bit is 0.

At the edge after the last code bit, done rises and sdo returns low, and both hold until test falls.
A tester can sample sdo half a period after each edge, counting from the rising edge of the start
bit.

When test falls, the DAC returns to the code pins at once, because the code select uses the raw
test and rst_n pins. The sequencer returns to idle after the synchroniser and clears done, and the
logic's clock stops once it is idle. A low rst_n during a read-out also returns the DAC to the code
pins at once, and it resets the sequencer and clears ready. If ready falls while a code is measured
or shifted out, the sequencer returns to code 15 and starts again once ready is back.

Power-up and reset
------------------

A reference-good detector passes a copy of Iref through 11 units of Ru and compares the voltage
across them with VREF. The voltage reaches 1.1 x VREF once the reference has settled, so the
detector's output (refgood) rises once Iref exceeds 10/11 of its final value, at every corner,
and it falls at once when the reference does. While the bias is at zero current, two leakage
devices hold refgood low.

The rising refgood passes a two-flip-flop synchroniser, and a count of 128 clock edges then raises
ready. Since refgood may rise just ahead of an edge, these 130 edges take at least 516 ns at 250 MHz.
Less three edges for one decision through the synchroniser, they cover 504 ns of settling of the
reference from 10/11 to within 1 % of VREF / Rvi (rows ready_cover and ready_cover_restart, which
hold the count's slack over the settling, the count read from the RTL). FLAG is the AND of the SR latch's output and ready, so flag stays
low while ready is low. The whole-circuit power-up bench holds the shunt 4 mV under the 95 mV
threshold through a supply ramp (row powerup_quiet).

rst_n resets the sequencer and the synchronisers, and the power-up bench holds it low through the
supply ramp. A low refgood or a low rst_n clears ready and its count asynchronously.

In a brown-out the reference falls, refgood falls, and ready and flag go low at once without rst_n.
Once the supply returns, ready rises again after the synchroniser and the count (rows
brownout_quiet, brownout_blind and brownout_flag). The count covers the settling after a supply
ramp only. After a dip of vdd below its range, or a restart of the bias from its zero-current
state, the V-to-I converter overshoots and the detector passes the overshoot, so ready can rise
while the threshold is still outside the row trip_error. The dip of the brown-out benches (2 us at
0.5 V, tt) fails in this way. Flag is accurate once the reference has settled.

In the brown-out bench the logic's inputs switch at half the nominal supply, so during a dip to
0.5 V they read low whatever the detector does, and the row brownout_detector shows the detector's
own output below half of the dipped supply.

A warm reset with the reference steady blinds flag only for the short count. After rst_n rises, the
reset synchroniser, the refgood synchroniser and the count take 132 edges (528 ns at 250 MHz) before
ready and flag return (row warm_reset_flag).

Clock gating
------------

A clock-gating cell of the kit stops the logic's clock when the logic has nothing to do. Its
enable is the raw test pin OR the synchronised test OR the sequencer's busy bit OR NOT ready. The
logic is therefore clocked during the ready count, in test mode and after test falls until the
sequencer is idle, and stopped in normal operation. The code path to the DAC is combinational in
normal operation, because a registered path would freeze with the clock. The comparator has its
own clock driver on clk and is never gated. The power row includes the idle logic as the kit's
transistor-level cells.

Layout
------

Three analog blocks are drawn, each by a short script from the kit's device PCells on one module of
drawing helpers (``layout/``). Each must be free of DRC errors in the kit's KLayout deck and match its
schematic in LVS in its own configuration, and every bench that holds it simulates its netlist as
extracted by Magic (capacitance only). Substrate ties lie within 20 um of every N+ area outside a
well, and every port is labelled on metal in the block's top cell. signoff runs neither the antenna
nor the density rules on the analog blocks. The kit's KLayout antenna deck was run by hand on the
DAC while it was drawn, and its gate buses were moved to Metal4 to meet the drivers' drains (design
notes); the density rules are left to the chip's fill.

.. list-table::
   :header-rows: 1
   :widths: 14 18 68

   * - Block
     - Size
     - Matching
   * - core
     - 20.6 x 22.8 um
     - The input quad sits in common centroid between dummy gates, the latch and reset pairs are
       mirrored about one axis, and fn and fp share one split track in each quad row and change
       sides between the rows.
   * - divider
     - 107.2 x 124.3 um
     - The eight rppd units lie in one row in the order dummy, INP bottom, INN bottom, INP top, INN
       top, INP bottom, INN bottom, dummy, so each divider's top unit is centred on its two bottom
       units. The node and compensation cmims of INP and INN are mirror images about the row's
       centre line and load both divided nodes alike (22.0 and 22.8 fF of wiring to vss).
   * - DAC
     - 152.6 x 58.0 um
     - The 29 sinks of the reference, fixed and steered units lie in one 3 x 11 array, each weight
       point-symmetric about the centre unit (bit 0), inside a ring of dummy sinks. The cascodes
       lie in two matching rows, INP's above the array and INN's dummy row below it as its mirror
       image, so both nodes carry 23.6 fF of wiring. The switch drivers sit left of the array.

The analog blocks drawn so far take 0.0226 mm2 (core 470 um2, divider 13,300 um2, DAC 8,840 um2),
without the bias, V-to-I converter and detector, which are not drawn yet.

.. figure:: core_layout.png
   :width: 500px

   Layout of the core. The input quad is at the bottom, the clock driver and the second stage are in
   the middle, and the SR latch is at the top.

.. figure:: divider_layout.png
   :width: 500px

   Layout of the divider. The rppd row is in the middle, INP's cmims on the left and INN's on the
   right, the compensation cmims below the node cmims.

.. figure:: dac_layout.png
   :width: 500px

   Layout of the DAC. The sink array is in the middle, INP's cascodes and switches above it, INN's
   dummy row below it, and the switch drivers on the left.

The logic is placed and routed in the kit's stock OpenROAD flow and timed at the slow and fast
corners with a 5 % derate (rows seq_route, seq_setup and seq_hold). Its DRC runs the flow's KLayout
deck without the deck's density rules, which bound the fill of a whole chip and are left to the
chip's fill; every other rule of the deck is checked.

.. figure:: logic_layout.png
   :width: 500px

   Layout of the logic after the OpenROAD flow.

.. include:: cpu_table.rst
