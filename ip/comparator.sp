.subckt comparator vdd vss clk inp inn outp outn

* clock driver
* clkb is taken from clki, so stage 2 is enabled after stage 1 has started
* minimum input load on clk
xclkan clkx clk vss vss sg13_lv_nmos w=0.5u l=0.13u
xclkap clkx clk vdd vdd sg13_lv_pmos w=1u l=0.13u
* drives the stage 1 tail, both precharge gates and the clkb inverter
xclkin clki clkx vss vss sg13_lv_nmos w=1u l=0.13u
xclkip clki clkx vdd vdd sg13_lv_pmos w=2u l=0.13u
* weak long pull-down: clkb falls over about 0.2 ns and the stage 2 tail opens gradually while fn and fp
* still hold the outputs low, which halves the crowbar charge; the pull-up is fast so the tail closes
* before fn and fp rise again
xclkbn clkb clki vss vss sg13_lv_nmos w=0.3u l=0.7u
xclkbp clkb clki vdd vdd sg13_lv_pmos w=2u l=0.13u

* stage 1
* starved tail: the quad integrates at a high gm/id, so stage 2 is divided by a larger gain
xtail tail clki vss vss sg13_lv_nmos w=0.55u l=0.13u
* cross-quad, one instance per quadrant; wl 6 um2 each gives 1.6 mv vth offset over the pair,
* and its channel charge is most of the precharge current
xinp1 fn inp tail vss sg13_lv_nmos w=12u l=0.5u ng=6
xinp2 fn inp tail vss sg13_lv_nmos w=12u l=0.5u ng=6
xinn1 fp inn tail vss sg13_lv_nmos w=12u l=0.5u ng=6
xinn2 fp inn tail vss sg13_lv_nmos w=12u l=0.5u ng=6
* restores fn and fp within the 2 ns low phase at ss_cold
xpren fn clki vdd vdd sg13_lv_pmos w=1u l=0.13u
xprep fp clki vdd vdd sg13_lv_pmos w=1u l=0.13u

* stage 2
* sets the fn level at which the latch starts to regenerate; stronger costs crowbar current
xtail2 latch clkb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
* l 0.3u: vthn + abs(vthp) = 0.87 v at ss_cold; w for regeneration ahead of the stage 1 gain peak
xlpp outp outn latch vdd sg13_lv_pmos w=6u l=0.3u ng=3
xlpn outn outp latch vdd sg13_lv_pmos w=6u l=0.3u ng=3
* minimum: the pair is referred to the input by less than 0.02 and only loads the outputs
xlnp outp outn vss vss sg13_lv_nmos w=0.5u l=0.3u
xlnn outn outp vss vss sg13_lv_nmos w=0.5u l=0.3u
* reset and stage 2 input in one device; wl 1.5 um2 balances its offset against its gate charge on fn
xrstp outp fn vss vss sg13_lv_nmos w=5u l=0.3u ng=2
xrstn outn fp vss vss sg13_lv_nmos w=5u l=0.3u ng=2
.ends comparator
