.subckt dac vdd vss iref icas code3 code2 code1 code0 inp inn

* reference, ten units with the gate line on the cascode drain
* iref sits 0.54 V at ss_cold and 0.48 V at ff_hot, the reference cascode keeps 0.09 V at ff_hot
xref0 iref iref icas vss dac_unit
xref1 iref iref icas vss dac_unit
xref2 iref iref icas vss dac_unit
xref3 iref iref icas vss dac_unit
xref4 iref iref icas vss dac_unit
xref5 iref iref icas vss dac_unit
xref6 iref iref icas vss dac_unit
xref7 iref iref icas vss dac_unit
xref8 iref iref icas vss dac_unit
xref9 iref iref icas vss dac_unit

* cascode gate generator
* two sink-sized devices at 0.67 uA run at the unit's current density, so vcn tracks the gate line
* and every sink sits within 0.04 V of its vdsat over corners and +-20 % of icas
xgen0 icas icas vss vss sg13_lv_nmos w=0.5u l=24u
xgen1 icas icas vss vss sg13_lv_nmos w=0.5u l=24u

* switch drivers, minimum size for a static code
xd0n off0 code0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xd0p off0 code0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xe0n on0 off0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xe0p on0 off0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xd1n off1 code1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xd1p off1 code1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xe1n on1 off1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xe1p on1 off1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xd2n off2 code2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xd2p off2 code2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xe2n on2 off2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xe2p on2 off2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xd3n off3 code3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xd3p off3 code3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xe3n on3 off3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xe3p on3 off3 vdd vdd sg13_lv_pmos w=1u l=0.13u

* fixed units
xfix0 inp iref icas vss dac_unit
xfix1 inp iref icas vss dac_unit
xfix2 inp iref icas vss dac_unit
xfix3 inp iref icas vss dac_unit

* steered units
xbit0 inp vdd on0 off0 iref icas vss dac_steered
xbit1a inp vdd on1 off1 iref icas vss dac_steered
xbit1b inp vdd on1 off1 iref icas vss dac_steered
xbit2a inp vdd on2 off2 iref icas vss dac_steered
xbit2b inp vdd on2 off2 iref icas vss dac_steered
xbit2c inp vdd on2 off2 iref icas vss dac_steered
xbit2d inp vdd on2 off2 iref icas vss dac_steered
xbit3a inp vdd on3 off3 iref icas vss dac_steered
xbit3b inp vdd on3 off3 iref icas vss dac_steered
xbit3c inp vdd on3 off3 iref icas vss dac_steered
xbit3d inp vdd on3 off3 iref icas vss dac_steered
xbit3e inp vdd on3 off3 iref icas vss dac_steered
xbit3f inp vdd on3 off3 iref icas vss dac_steered
xbit3g inp vdd on3 off3 iref icas vss dac_steered
xbit3h inp vdd on3 off3 iref icas vss dac_steered

* dummy load on inn
* cascodes with gate on vss and source left open, so inn sees every drain that inp sees and carries no current
xdfix0 inn vss dac_dummy
xdfix1 inn vss dac_dummy
xdfix2 inn vss dac_dummy
xdfix3 inn vss dac_dummy
xdbit0 inn vdd on0 off0 vss dac_steered_dummy
xdbit1a inn vdd on1 off1 vss dac_steered_dummy
xdbit1b inn vdd on1 off1 vss dac_steered_dummy
xdbit2a inn vdd on2 off2 vss dac_steered_dummy
xdbit2b inn vdd on2 off2 vss dac_steered_dummy
xdbit2c inn vdd on2 off2 vss dac_steered_dummy
xdbit2d inn vdd on2 off2 vss dac_steered_dummy
xdbit3a inn vdd on3 off3 vss dac_steered_dummy
xdbit3b inn vdd on3 off3 vss dac_steered_dummy
xdbit3c inn vdd on3 off3 vss dac_steered_dummy
xdbit3d inn vdd on3 off3 vss dac_steered_dummy
xdbit3e inn vdd on3 off3 vss dac_steered_dummy
xdbit3f inn vdd on3 off3 vss dac_steered_dummy
xdbit3g inn vdd on3 off3 vss dac_steered_dummy
xdbit3h inn vdd on3 off3 vss dac_steered_dummy
.ends dac
