Attempts on the delay stretch row
=================================

The row: clock-to-output delay of the comparator at most 0.8 ns at 1 mV overdrive beyond the core's
own trip point, both polarities, at every corner, a stretch goal beside the binding 1.5 ns at 2 mV
(Specification, limits). The offset stretch row is recorded in its own file, and each change below
was judged against both, because the stage 1 gain that the offset needs takes integration time.

Schematic figures are from `signoff sim signoff/gibrel.toml comp_delay --schematic --corner C`,
and those at the crossings from `signoff sim crossings/crossings.toml comp_delay --schematic`, run on
2026-12-25 on the working tree of commit dfda905 with the comparator changed as described, on the
core fixture with the divided node's own capacitances (review finding 24). The comparator of
attempts 3 and 4 was drawn and committed in a commit of 2026-12-26 lost before it landed, and its extracted figures are from
`signoff run signoff/core.toml` and `signoff sim crossings/crossings.toml comp_delay --corner
ss_hot_low` on that commit.

Starting point
--------------

The drawn comparator of commit dfda905 printed 1.105 ns at ss_cold on the extracted core in the
earlier fixture (clean-clone CI run of 2026-12-25, commit f005a32), and 1.094 ns in the faithful
fixture (extracted, a commit of 2026-12-26 lost before it landed). On the schematic it prints 0.940 ns at ss_cold. The crossings
table of that commit put ss_hot_low (1.08 V, 125 C) slowest, at 1.19 ns at 2 mV.

Attempt 1: stronger stage 1 tail
--------------------------------

A stronger stage 1 tail alone reached 0.68 ns at ss_cold on the schematic, but ff_hot's offset sigma
rose to 3.04 mV, over the binding row, because stage 2 then decided before stage 1 had its gain.
Withdrawn.

Attempt 2: self-timed stage 2 tail
----------------------------------

With clkb derived from fn and fp, ss_cold missed the binding 1.5 ns row. Withdrawn.

Attempt 3: raised foot of the reset pair
----------------------------------------

A 2.5 kOhm rppd foot under the reset pair releases the outputs earlier, while stage 1 still has its
gain at ff_hot, which lets the stage 1 tail grow to 1 um without the offset of attempt 1. The quad
is 4 x 16/0.6 um, the stage 2 tail 5.4 um, the latch PMOS 6/0.26 um, the latch NMOS 0.45/0.5 um and
the reset pair 4.4/0.27 um; clkb's pull-down is 0.3/0.45 um.

=====================  =========  =========  =========
1 mV, schematic        tt         ss_cold    ff_hot
=====================  =========  =========  =========
starting point                    0.940 ns
attempt 3              0.453 ns   0.676 ns   0.376 ns
=====================  =========  =========  =========

At the crossings the slowest is ss_hot_low, 0.738 ns at 1 mV and 0.717 ns at 2 mV (vcm 0.9 V).
Offset sigma is that of the starting point within the sampling error (2.59 against 2.51 mV at
ff_hot). Power at tt is 209.8 uW on the schematic with the idle logic.

Trims of attempt 3 at ss_hot_low
--------------------------------

==============================================  ===========================  =============
change from attempt 3                           1 mV at ss_hot_low, vcm 0.9  ff_hot offset
==============================================  ===========================  =============
none                                            0.738 ns                     2.59 mV
stage 1 tail 1.15 um                            0.699 ns                     2.73 mV
stage 2 tail 7.2 um                             0.733 ns                     2.60 mV
clkb pull-down 0.3/0.3 um                       0.728 ns                     2.56 mV
==============================================  ===========================  =============

Only the stage 1 tail buys delay there, and it pays in offset at ff_hot, the binding row with the
least margin.

Attempt 4: the clock driver's rising path
-----------------------------------------

The rising edge of clki starts the integration, so the clock driver's rising path was strengthened
and its falling path, which only starts the precharge, weakened. The offset sigma at ff_hot stays
at 2.60 mV in every case.

==============================================================  ===========================
clock driver (clk to clkx NMOS, clkx to clki NMOS and PMOS)     1 mV at ss_hot_low, vcm 0.9
==============================================================  ===========================
0.5 um, 1 um and 2 um (attempt 3)                               0.738 ns
1 um, 1 um and 4 um                                             0.693 ns
1 um, 2 um and 4 um, the first PMOS 2 um                        0.715 ns
1 um, 0.5 um and 4 um                                           0.687 ns
1.5 um, 1 um and 6 um                                           0.679 ns
1.5 um, 0.5 um and 6 um                                         0.674 ns
==============================================================  ===========================

The last one costs 3.8 uW at tt (213.6 against 209.8 uW for the front end with the idle logic, power
bench, schematic) and holds the offset at tt and ss_cold (1.96 and 1.74 mV). On the schematic its
delay at 1 mV is 0.615 ns at ss_cold.

Extracted core and withdrawal
-----------------------------

Drawn (the core 20.0 x 22.8 um) and extracted, attempt 4 met the row at every corner and at the
slowest crossing:

=====================  =========  =========  =========  ===========================
1 mV, extracted        tt         ss_cold    ff_hot     ss_hot_low, vcm 0.9 and 1.3
=====================  =========  =========  =========  ===========================
attempt 4              0.481 ns   0.714 ns   0.394 ns   0.796 and 0.740 ns
=====================  =========  =========  =========  ===========================

The crossings run of the same commit then stopped in the cm_shift bench at ss_cold, ss_bcs and
ss_hot_low, each time at 1.3 V common mode, with fine windows of the trip search that disagreed by
0.1 to 0.2 mV. A staircase up and down about the trip point in the core fixture (ss_cold, 1.3 V
common mode, 0.05 mV steps, one a period) showed the extracted core switching up 0.15 mV above
where it switched down, while its schematic and the extracted comparator of commit dfda905 switch
within one step both ways. The design notes ("Raised reset foot gave hysteresis on the extracted
core") give the mechanism. Deleting the floating body node of the foot resistor from the extraction
took about a third of it, and a foot of 0.75, 1.5 or 3.5 kOhm or a latch NMOS of 1 um moved the
trip point but not the hysteresis. The datasheet promises decisions without hysteresis, so the
foot was withdrawn and the comparator of commit dfda905, which misses the row, stays drawn.

Analysis of the limit
---------------------

The delay at 1 mV is the time for stage 1 to integrate down to the reset pair's release, plus the
regeneration of stage 2 from the fn - fp difference at release. Both terms shrink only if stage 1
integrates faster (a stronger tail) or stage 2 releases earlier. A stronger tail lets stage 2 decide
before stage 1 has its gain: the offset sigma at ff_hot rose to 3.04 mV in attempt 1, over the
binding 3 mV, and by 0.14 mV for 15 % more tail in the trims of attempt 3. An earlier release by a raised foot leaves the outputs
on a plateau at low supply and high common mode, and the late decision's kick on the 10 kOhm divided
node gave hysteresis. What is left is more current in both stages, and the power row has about 15 uW to give
("Attempts on the offset stretch row", "Analysis of the limit"). The row stays on the pending list
with the figure of the drawn comparator of commit dfda905, 1.095 ns at ss_cold (0.743 at tt, 0.709
at ff_hot) on the extracted core in the clean-clone CI run of 2026-12-26 at commit da1d500, and
1.23 ns at ss_hot_low in the crossings run of 2026-12-26 on a commit of 2026-12-26 lost before it landed.
