.subckt bias vdd vss vbn vcp

* beta multiplier
* n1 4u/2u: weak inversion at 1.8 to 5 uA, vbn 0.26 V (ff_hot) to 0.35 V (ss_cold)
xn1 vbn vbn vss vss sg13_lv_nmos w=4u l=2u
* n2 three units of n1: the current is n UT ln(3) / rs
xn2a vcp vbn ns vss sg13_lv_nmos w=4u l=2u
xn2b vcp vbn ns vss sg13_lv_nmos w=4u l=2u
xn2c vcp vbn ns vss sg13_lv_nmos w=4u l=2u
* rs 19.4 kohm: 1.8 uA at ss_cold, 3.0 uA at tt, 5.0 uA at ff_hot
xrs1 ns rs vss rppd w=2u l=74u
xrs2 rs vss vss rppd w=2u l=74u
* p1, p2 8u/1u: two cascode units, so p1 doubles as the reference diode for vcp
xp1 vbp vbp vdd vdd sg13_lv_pmos w=8u l=1u
xp2 vbn vbp vdd vdd sg13_lv_pmos w=8u l=1u

* cascode gate
* n2 draws its current through rc, so vcp sits 11 rppd units below the vsg of p1 and every
* pass unit under a vcp cascode keeps 0.18 V (ss_cold) to 0.47 V (ff_hot) across it
xrc1 vbp rc1 vss rppd w=2u l=77.115u
xrc2 rc1 rc2 vss rppd w=2u l=77.115u
xrc3 rc2 rc3 vss rppd w=2u l=77.115u
xrc4 rc3 rc4 vss rppd w=2u l=77.115u
xrc5 rc4 rc5 vss rppd w=2u l=77.115u
xrc6 rc5 rc6 vss rppd w=2u l=77.115u
xrc7 rc6 rc7 vss rppd w=2u l=77.115u
xrc8 rc7 rc8 vss rppd w=2u l=77.115u
xrc9 rc8 rc9 vss rppd w=2u l=77.115u
xrc10 rc9 rc10 vss rppd w=2u l=77.115u
xrc11 rc10 vcp vss rppd w=2u l=77.115u

* start-up
* s1 0.15u/60u: a 0.1 uA pull-up that s2 overpowers once vbn is up
xs1 kick vss vdd vdd sg13_lv_pmos w=0.15u l=60u
* s2 1u/2u: a quarter of n1, holds kick within 15 mV of vss in operation
xs2 kick vbn vss vss sg13_lv_nmos w=1u l=2u
* s3 1u/1u: pulls vbp down and vbn up while kick is high; without it the bias stays at zero current at
* ss_cold (startup bench, second run)
xs3 vbp kick vbn vss sg13_lv_nmos w=1u l=1u

* wire loads
xwvbn vbn vss cparasitic c=5f
xwvbp vbp vss cparasitic c=2f
xwvcp vcp vss cparasitic c=10f
xwkick kick vss cparasitic c=1f
.ends bias
