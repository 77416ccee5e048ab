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

Figures, `signoff sim signoff/gibrel.toml BENCH --corner C` runs of session 3, schematic:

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
