.subckt vtoi vdd vss vref vbn vcp iref icas idet
* the loop closes here, so that the loop-gain bench can open it between fb and sense
xcore vdd vss vref fb fb vbn vcp iref icas idet vtoi_core
.ends vtoi

.subckt vtoi_core vdd vss vref fb sense vbn vcp iref icas idet

* input stage
* m1, m2 8u/4u: vgs 0.28 V at ss_cold leaves 0.2 V for the tail; area for 1 mV offset sigma
xm1 d1 sense tail vss sg13_lv_nmos w=8u l=4u
xm2 vpg vref tail vss sg13_lv_nmos w=8u l=4u
* loads 4u/4u: half a pass unit at half its current, so vpg equals d1 when the input is balanced
xl1 d1 d1 vdd vdd sg13_lv_pmos w=4u l=4u
xl2 vpg d1 vdd vdd sg13_lv_pmos w=4u l=4u

* tail
* one pass unit copied into a 4u/2u sink: half a unit's current a side at every corner
xtp1 tsrc vpg vdd vdd sg13_lv_pmos w=8u l=4u
xtc1 vtn vcp tsrc vdd sg13_lv_pmos w=4u l=1u
xtd1 vtn vtn vss vss sg13_lv_nmos w=4u l=2u
xtail1 tail vtn vss vss sg13_lv_nmos w=4u l=2u
* keeper 0.5u/8u: 0.07 to 0.2 uA from the bias, so the amplifier can turn an idle pass device on
xkeep tail vbn vss vss sg13_lv_nmos w=0.5u l=8u

* compensation
* rz two ru units, 30 kohm, puts the zero near the output pole; cc 1.2 pF sets about 1 MHz unity gain
xrz1 vpg rz1 vss rppd w=2u l=115.805u
xrz2 rz1 rz vss rppd w=2u l=115.805u
* bottom plate on fb, where its parasitic adds to the output node only
xcc rz fb cap_cmim w=28u l=28u

* pass device
* units 8u/4u at 0.67 uA: saturated from 0.12 V (ss_cold) to 0.18 V (ff_hot), 0.17 mV vth sigma for a group of five
xpass1 src vpg vdd vdd sg13_lv_pmos w=8u l=4u
xpass2 src vpg vdd vdd sg13_lv_pmos w=8u l=4u
xpass3 src vpg vdd vdd sg13_lv_pmos w=8u l=4u
xpass4 src vpg vdd vdd sg13_lv_pmos w=8u l=4u
xpass5 src vpg vdd vdd sg13_lv_pmos w=8u l=4u
* cascode units 4u/1u: weak inversion, saturated at 0.1 to 0.16 V
xcas1 fb vcp src vdd sg13_lv_pmos w=4u l=1u
xcas2 fb vcp src vdd sg13_lv_pmos w=4u l=1u
xcas3 fb vcp src vdd sg13_lv_pmos w=4u l=1u
xcas4 fb vcp src vdd sg13_lv_pmos w=4u l=1u
xcas5 fb vcp src vdd sg13_lv_pmos w=4u l=1u

* rvi, ten units of the divider's ru
xrvi1 fb rvi1 vss rppd w=2u l=115.805u
xrvi2 rvi1 rvi2 vss rppd w=2u l=115.805u
xrvi3 rvi2 rvi3 vss rppd w=2u l=115.805u
xrvi4 rvi3 rvi4 vss rppd w=2u l=115.805u
xrvi5 rvi4 rvi5 vss rppd w=2u l=115.805u
xrvi6 rvi5 rvi6 vss rppd w=2u l=115.805u
xrvi7 rvi6 rvi7 vss rppd w=2u l=115.805u
xrvi8 rvi7 rvi8 vss rppd w=2u l=115.805u
xrvi9 rvi8 rvi9 vss rppd w=2u l=115.805u
xrvi10 rvi9 vss vss rppd w=2u l=115.805u

* reference copy
* five pass units under five cascodes, so src and csrc sit at the same voltage
xcopy1 csrc vpg vdd vdd sg13_lv_pmos w=8u l=4u
xcopy2 csrc vpg vdd vdd sg13_lv_pmos w=8u l=4u
xcopy3 csrc vpg vdd vdd sg13_lv_pmos w=8u l=4u
xcopy4 csrc vpg vdd vdd sg13_lv_pmos w=8u l=4u
xcopy5 csrc vpg vdd vdd sg13_lv_pmos w=8u l=4u
xccas1 iref vcp csrc vdd sg13_lv_pmos w=4u l=1u
xccas2 iref vcp csrc vdd sg13_lv_pmos w=4u l=1u
xccas3 iref vcp csrc vdd sg13_lv_pmos w=4u l=1u
xccas4 iref vcp csrc vdd sg13_lv_pmos w=4u l=1u
xccas5 iref vcp csrc vdd sg13_lv_pmos w=4u l=1u

* detector copy
* five pass units under five cascodes, the same stack as the reference copy, into the detector's 11 ru
xdcopy1 dsrc vpg vdd vdd sg13_lv_pmos w=8u l=4u
xdcopy2 dsrc vpg vdd vdd sg13_lv_pmos w=8u l=4u
xdcopy3 dsrc vpg vdd vdd sg13_lv_pmos w=8u l=4u
xdcopy4 dsrc vpg vdd vdd sg13_lv_pmos w=8u l=4u
xdcopy5 dsrc vpg vdd vdd sg13_lv_pmos w=8u l=4u
xdcas1 idet vcp dsrc vdd sg13_lv_pmos w=4u l=1u
xdcas2 idet vcp dsrc vdd sg13_lv_pmos w=4u l=1u
xdcas3 idet vcp dsrc vdd sg13_lv_pmos w=4u l=1u
xdcas4 idet vcp dsrc vdd sg13_lv_pmos w=4u l=1u
xdcas5 idet vcp dsrc vdd sg13_lv_pmos w=4u l=1u

* cascode gate feed
* one plain pass unit: the icas node sits up to 0.75 V at ss_cold, leaving no room for a cascode
xcopy6 icas vpg vdd vdd sg13_lv_pmos w=8u l=4u

* wire loads
xwvpg vpg vss cparasitic c=10f
xwfb fb vss cparasitic c=5f
xwsense sense vss cparasitic c=2f
xwsrc src vss cparasitic c=2f
xwcsrc csrc vss cparasitic c=2f
xwdsrc dsrc vss cparasitic c=2f
xwtsrc tsrc vss cparasitic c=2f
xwd1 d1 vss cparasitic c=2f
xwtail tail vss cparasitic c=2f
xwvtn vtn vss cparasitic c=2f
.ends vtoi_core
