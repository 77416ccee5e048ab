.subckt dac_unit drain gate cascode vss
* w/l 1/48 at 0.33 uA for strong inversion, so vgs exceeds vdsat by the reference cascode's margin at ff_hot;
* 12 um2 keeps sigma(I)/I near 1.3 %
xsink source gate vss vss sg13_lv_nmos w=0.5u l=24u
* l 4u for low dibl (reference and output sinks within 0.3 % of each other), w/l 2 for weak inversion
xcas drain cascode source vss sg13_lv_nmos w=8u l=4u
.ends dac_unit

.subckt dac_steered out dump on off gate cascode vss
xunit drain gate cascode vss dac_unit
* minimum length for low drain capacitance on inp, off leakage stays in pA with vgs below -0.4 V
xon out on drain vss sg13_lv_nmos w=0.5u l=0.13u
xoff dump off drain vss sg13_lv_nmos w=0.5u l=0.13u
.ends dac_steered

.subckt dac_dummy drain vss
xsink vss vss vss vss sg13_lv_nmos w=0.5u l=24u
xcas drain vss open vss sg13_lv_nmos w=8u l=4u
.ends dac_dummy

.subckt dac_steered_dummy out dump on off vss
xunit drain vss dac_dummy
xon out on drain vss sg13_lv_nmos w=0.5u l=0.13u
xoff dump off drain vss sg13_lv_nmos w=0.5u l=0.13u
.ends dac_steered_dummy
