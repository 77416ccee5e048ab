.subckt refgood vdd vss vref vbn idet good

* eleven units of the divider's ru under a copy of iref, 1.1 x vref when the reference has settled,
* so good rises once iref is above 10/11 of its final value at every corner
xr1 idet r1 vss rppd w=2u l=115.805u
xr2 r1 r2 vss rppd w=2u l=115.805u
xr3 r2 r3 vss rppd w=2u l=115.805u
xr4 r3 r4 vss rppd w=2u l=115.805u
xr5 r4 r5 vss rppd w=2u l=115.805u
xr6 r5 r6 vss rppd w=2u l=115.805u
xr7 r6 r7 vss rppd w=2u l=115.805u
xr8 r7 r8 vss rppd w=2u l=115.805u
xr9 r8 r9 vss rppd w=2u l=115.805u
xr10 r9 r10 vss rppd w=2u l=115.805u
xr11 r10 vss vss rppd w=2u l=115.805u

* input pair
* 4u/4u: long channel for 0.5 V inputs at ss_cold, 1.4 mV vth sigma against the 50 mV between vref and a settled idet
xm1 o1 idet tail vss sg13_lv_nmos w=4u l=4u
xm2 dm vref tail vss sg13_lv_nmos w=4u l=4u
* mirror 2u/2u on the vref side, so o1 falls when idet is above vref
xl2 dm dm vdd vdd sg13_lv_pmos w=2u l=2u
xl1 o1 dm vdd vdd sg13_lv_pmos w=2u l=2u
* tail 1u/2u: a quarter of the bias diode, 0.4 to 1.2 uA over corners
xtail tail vbn vss vss sg13_lv_nmos w=1u l=2u

* second stage
xp2 out2 o1 vdd vdd sg13_lv_pmos w=1u l=1u
* sink 1u/2u: same current as the tail
xn2 out2 vbn vss vss sg13_lv_nmos w=1u l=2u

* default state without bias current
* the leakers hold o1 high and out2 low while the bias is at zero current, so good stays low;
* xleak1 adds a few nA to the mirror side and moves the trip by a few mV at the high side only
xleak1 o1 vss vdd vdd sg13_lv_pmos w=0.15u l=60u
xleak2 out2 vdd vss vss sg13_lv_nmos w=0.15u l=60u

* output buffer, minimum size for one logic input
xb1n outb out2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xb1p outb out2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xb2n good outb vss vss sg13_lv_nmos w=0.5u l=0.13u
xb2p good outb vdd vdd sg13_lv_pmos w=1u l=0.13u

* wire loads
xwo1 o1 vss cparasitic c=2f
xwdm dm vss cparasitic c=2f
xwtail tail vss cparasitic c=2f
xwout2 out2 vss cparasitic c=2f
xwgood good vss cparasitic c=5f
.ends refgood
