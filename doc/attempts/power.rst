Attempts on the power row
=========================

The row: supply power at most 250 uW at 250 MHz, 1.2 V, 27 C and typical process, counted from vdd
and both sense pins (Specification, limits). All figures are from schematic simulations of the whole
front end in the power bench at the corner tt.

Starting point
--------------

The first whole signoff run printed 320.9 uW (vdd 235.7 uW, rail 85.2 uW), after the comparator had
been resized for offset (see the design notes, "Stage 2 dominated the offset"). The comparator and
SR latch drew about 164 uA against the 70 uA budget of the architecture.

Attempt 1: comparator resized for charge per decision
-----------------------------------------------------

Changed in the comparator only:

- clock driver: a minimum inverter on clk, then clki, then clkb from clki through a weak, long
  pull-down (0.3/0.7 um) so that clkb falls over about 0.2 ns and the stage 2 tail opens while fn
  and fp still hold the outputs low; this removes most of the crowbar charge from the stage 2 tail
  into the reset devices;
- stage 1 tail 2 um to 0.55 um; input quad 4 x 20/0.5 um to 4 x 12/0.5 um; precharge devices 2 um
  to 1 um;
- stage 2 tail 16 um to 8 um; latch PMOS 8 um to 6 um, latch NMOS 2 um to 0.5 um, reset devices
  8 um to 5 um.

Figures, `signoff sim signoff/gibrel.toml BENCH --corner C` runs of 2026-12-25 for commit 3b5c208, schematic:

========================  ===========  ==========================  ========
row                       corner       figure                      limit
========================  ===========  ==========================  ========
power                     tt           233.42 uW (vdd 148.21,      250
                                       rail 85.21)
offset_sigma (40)         tt           1.73 mV                     3
offset_sigma (40)         ss_cold      1.62 mV                     3
offset_sigma (40)         ff_hot       2.56 mV                     3
comp_delay                ss_cold      0.999 ns                    1.5
comp_delay                ff_hot       0.654 ns                    1.5
comp_delay_stretch        ss_cold      1.042 ns (missed)           0.8
flag_latency              ss_cold      4.96 ns                     6
trip_error                tt           0.04 to 0.20 mV             +-3
startup                   ss_cold      1.61 us                     10
========================  ===========  ==========================  ========

Result: the power row is met at tt with 16.6 uW to spare. The price is the delay stretch goal at
ss_cold, which moved from 0.675 ns to 1.042 ns; the locked delay row keeps a third of its margin.
The final figures are those of the whole signoff run named in the README.

Attempt 2: unit resistor from 10 to 15 kOhm
-------------------------------------------

The logic of the third step needs about 9 uW of the 16.6 uW left, and every femtofarad of the drawn
core's wiring switched each cycle costs about 0.36 uW, so power was sought in the design before the
core was drawn, with 215 uW on the schematic as the aim. The threshold is VREF / (Nvi x Nm) whatever
the unit resistor is, so a larger Ru lowers the rail load and the V-to-I and DAC currents together.

Changed:

- the unit rppd Ru of the dividers and of Rvi from 2/77.115 um (10.0 kOhm) to 2/115.806 um
  (15.0 kOhm at typical, both contact heads included); the op-amp's nulling resistor stays 30 kOhm,
  now two units instead of three;
- the DAC sinks and the cascode-gate generator from 0.5/16 um to 0.5/24 um, so that the unit at
  0.33 uA keeps the current density, and so the gate overdrive, that it had at 0.5 uA;
- the core's test fixture drives each comparator input through the divider's new Thevenin
  resistance, 10 kOhm.

Figures, `signoff sim signoff/gibrel.toml BENCH --corner C` runs of 2026-12-25 for commit a94db78, schematic:

========================  ===========  ==========================  ========
row                       corner       figure                      limit
========================  ===========  ==========================  ========
power                     tt           198.38 uW (vdd 141.58,      250
                                       rail 56.80)
offset_sigma (40)         ff_hot       2.59 mV                     3
comp_delay                ss_cold      1.002 ns                    1.5
vtoi_phase_margin         ff_hot       68.0 deg                    45
dac_unit_shift            ff_hot       0.128 %                     0.5
dac_leakage               ss_cold      0.99 nA                     10
startup                   ss_cold      1.67 us                     10
========================  ===========  ==========================  ========

Result: 35 uW found, 28.4 of them in the rail. The comparator is unchanged, so delay and offset
moved only through the fixture's source resistance. The cost is settling: the divided node's time
constant for a DAC step grows by 1.5 times, which the sequencer's wait after each code change must
cover, and the op-amp's unity-gain frequency fell from 1.3 to 1.0 MHz with the lower pass current.
