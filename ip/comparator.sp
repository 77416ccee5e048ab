.subckt comparator vdd vss clk inp inn outp outn

* clock driver
* clkb falls one gate before clki rises: stage 2 is enabled while fn and fp still hold the outputs low
xclkbn clkb clk vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xclkbp clkb clk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
* sized for the stage 1 tail and both precharge gates
xclkin clki clkb vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xclkip clki clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* stage 1
* starved tail: the quad runs at a higher gm/id, so stage 2 is divided by a larger gain
xtail tail clki vss vss sg13_lv_nmos w=2u l=0.13u
* cross-quad, one instance per quadrant; wl 10 um2 each gives 1.2 mv vth offset over the pair
xinp1 fn inp tail vss sg13_lv_nmos w=20u l=0.5u ng=10
xinp2 fn inp tail vss sg13_lv_nmos w=20u l=0.5u ng=10
xinn1 fp inn tail vss sg13_lv_nmos w=20u l=0.5u ng=10
xinn2 fp inn tail vss sg13_lv_nmos w=20u l=0.5u ng=10
* restores fn and fp well inside the 2 ns low phase at ss_cold
xpren fn clki vdd vdd sg13_lv_pmos w=2u l=0.13u
xprep fp clki vdd vdd sg13_lv_pmos w=2u l=0.13u

* stage 2
* strong latch current lowers the stage 2 offset at ff_hot, at the cost of crowbar current while fn and fp fall
xtail2 latch clkb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
* l 0.3u: vthn + abs(vthp) = 0.87 v at ss_cold
xlpp outp outn latch vdd sg13_lv_pmos w=8u l=0.3u ng=4
xlpn outn outp latch vdd sg13_lv_pmos w=8u l=0.3u ng=4
xlnp outp outn vss vss sg13_lv_nmos w=2u l=0.3u
xlnn outn outp vss vss sg13_lv_nmos w=2u l=0.3u
* reset and stage 2 input in one device; w 8u holds the outputs low until fn and fp have fallen far
xrstp outp fn vss vss sg13_lv_nmos w=8u l=0.3u ng=4
xrstn outn fp vss vss sg13_lv_nmos w=8u l=0.3u ng=4

* wire loads
xwfn fn vss cparasitic c=3f
xwfp fp vss cparasitic c=3f
xwtail tail vss cparasitic c=3f
xwlatch latch vss cparasitic c=2f
xwoutp outp vss cparasitic c=2f
xwoutn outn vss cparasitic c=2f
xwclkb clkb vss cparasitic c=3f
xwclki clki vss cparasitic c=4f
.ends comparator
