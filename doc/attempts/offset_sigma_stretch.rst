Attempts on the offset stretch row
==================================

The row: comparator offset sigma at most 1.5 mV over 40 samples at tt, ss_cold and ff_hot, a
stretch goal beside the binding 3 mV (Specification, limits). The comparator offset, times 3/2 at
the shunt, sets the model's untrimmed trip-error yield, so the binding row's margin is held ahead of
the stretch goal. The delay stretch row is recorded in its own file, and each attempt below was
judged against both.

Unless stated, figures are from `signoff sim signoff/gibrel.toml comp_offset --schematic --corner C`
(40 samples, the kit's mismatch libraries, fixed seeds) on the core fixture with the divided node's
own capacitances (review finding 24), run on 2026-12-25 on the working tree of commit dfda905 with
the comparator changed as described. They are schematic figures. A sigma over 40 samples carries
about 11 % of sampling error, and the fixed seeds make the draws of two variants alike, so their
difference is better known than either figure.

Starting point
--------------

The drawn comparator of commit dfda905 (4 x 12/0.5 um quad, 0.55 um stage 1 tail, reset pair 5/0.3 um
on vss) printed 2.26 mV at ff_hot on the extracted core in the earlier fixture (clean-clone CI run
of 2026-12-25, commit f005a32). On the schematic in the faithful fixture it prints:

==========  ==========  ==========  ==========
comparator  tt          ss_cold     ff_hot
==========  ==========  ==========  ==========
dfda905     2.01 mV     1.91 mV     2.51 mV
==========  ==========  ==========  ==========

Attempt 1: sizing of the quad, the tails and stage 2
----------------------------------------------------

About 45 sizings were screened with an estimate built from each device's Vth sensitivity and the
kit's Pelgrom coefficient, then the best were run. The estimate leaves out the kit's dW, dL and
mobility mismatch, and it read low (see the split below). Within the power row the best sizing held
ff_hot near its start. Larger quads (4 x 24/0.7 um and 24/1.0 um, 50 to 80 uW more in the core)
lowered the estimate to 1.76 to 1.9 mV at ff_hot only, and a stronger stage 1 tail alone reached
0.68 ns at 1 mV at ss_cold but raised ff_hot to 3.04 mV, over the binding row. Not met.

Attempt 2: self-timed stage 2 tail
----------------------------------

clkb was derived from fn and fp, so that stage 2 opened only after stage 1 had integrated a fixed
drop. ff_hot rose to 2.4 to 3.6 mV, and ss_cold missed the binding delay row. Withdrawn.

Attempt 3: raised foot of the reset pair
----------------------------------------

At ff_hot stage 1 leaves saturation once fn falls below the input common mode less the quad's Vth
(about 0.74 V at 0.84 V common mode), so fn - fp peaks at about 5 times the input and then collapses.
The grounded reset pair released the outputs only at fn near 0.45 V, after the collapse. The reset
pair's sources now share a 2.5 kOhm rppd foot, which the latch current lifts, so the outputs are
released earlier; with it the quad became 4 x 16/0.6 um (19.2 um2 a side), the stage 1 tail 1 um,
the stage 2 tail 5.4 um, the latch PMOS 6/0.26 um and NMOS 0.45/0.5 um, the reset pair 4.4/0.27 um.

==========  ==========  ==========  ==========
comparator  tt          ss_cold     ff_hot
==========  ==========  ==========  ==========
attempt 3   1.95 mV     1.72 mV     2.59 mV
==========  ==========  ==========  ==========

The offset is that of the starting point within the sampling error, and the delay at 1 mV at ss_cold
fell from 0.94 to 0.676 ns on the schematic, which meets the delay stretch row. Power at tt on the
schematic is 209.8 uW for the whole front end with the idle logic (power bench, same working tree).
Offset not met. The clock driver was then strengthened for the delay at the crossings (attempt 4
of "Attempts on the delay stretch row"), which left the offset at 1.96, 1.74 and 2.60 mV at tt,
ss_cold and ff_hot. That comparator was drawn (a commit of 2026-12-26 lost before it landed) and withdrawn, because its
extracted core decided with about 0.15 mV of hysteresis at ss_cold and 1.3 V common mode (same
document, "Extracted core and withdrawal"). The comparator of commit dfda905 stays drawn.

Where the offset comes from
---------------------------

The same comp_offset run at ff_hot, on the comparator of attempt 3, was repeated five times, each
with the kit's mismatch left on for one group of devices only (`mm_ok=0` on all others):

==========================================  =========
mismatch on                                 ff_hot
==========================================  =========
input quad                                  1.29 mV
reset pair (stage 2 input)                  1.50 mV
latch PMOS                                  1.27 mV
latch NMOS                                  0.42 mV
clock driver, tails, precharge, SR latch     0.17 mV
root sum of squares                          2.39 mV
all together                                 2.59 mV
==========================================  =========

The quad gives what Pelgrom predicts for 19.2 um2 a side (1.26 mV). Stage 2 gives 2.0 mV: its own
offset at fn and fp, about 10 mV for the 1.2 um2 reset devices and the latch PMOS seen through the
ratio of their transconductances, divided by the about 5x gain of stage 1 at release.

Attempt 4: longer stage 2 devices
---------------------------------

==============================================================  =========  ==================
change from attempt 3                                           ff_hot     1 mV delay ss_cold
==============================================================  =========  ==================
reset pair 6.4/0.4 um (2.2x area)                               2.19 mV    0.843 ns
latch PMOS 9/0.4 um (2.3x area)                                 2.63 mV    0.753 ns
both                                                            none       0.925 ns
starting point with the reset pair 6.6/0.4 um                   2.31 mV    1.209 ns
==============================================================  =========  ==================

With both changed, one sample of 40 stopped with a time step too small in the clock buffer, so
signoff gave no sigma. Only the reset pair's area moves the offset, by about the square root of its
area, and every such step costs the delay row its margin. Not met.

Analysis of the limit
---------------------

For 1.5 mV at ff_hot with the quad's 1.29 mV, stage 2 must fall from 2.0 to 0.77 mV referred to the
input, or to 1.1 mV with a quad of 30 um2 a side (1.0 mV, 11 um2 a side more than attempt 3).
Stage 2's offset falls with the square root of its area, so even the second way needs about 3.3
times the area of the reset pair and the latch PMOS. The gate oxide gives about 15 fF/um2, so the
reset pair adds about 42 fF on each of fn and fp, which are charged from near ground to vdd at every
edge: 2 x 42 fF x (1.2 V)^2 x 250 MHz = 30 uW. The latch PMOS adds about 55 fF on each output, which
swings once an edge, about 20 uW more, and a stronger stage 2 tail is needed to keep its
regeneration time. That is at least 50 uW against the 15 uW between the front end's extracted power
(222.1 uW, clean-clone CI run of 2026-12-25, commit a679fe9) and the 237.5 uW target, before the
larger quad's own precharge charge. More stage 1 gain at release is the other lever, and at ff_hot it
is bounded by the quad leaving saturation at about 0.58 V of drop from vdd, where its gm/Id at
125 C gives about 5. The rail current (Ru 15 to 20 kOhm) frees about 19 uW only, and it lengthens
the node time constant past 36 ns (review finding 18).

The row stays on the pending list with the figure of the drawn comparator of commit dfda905, 2.03 mV
at ff_hot (tt 1.63, ss_cold 1.61) on the extracted core in the clean-clone CI run of 2026-12-26 at
commit da1d500. The lowest figure seen, 2.19 mV at ff_hot on the schematic with the longer reset pair
of attempt 4, cost the delay rows their margin.
