.subckt srlatch vdd vss s r flag

* input buffers
* the comparator outputs see only these inverters, whose state is the same at every edge;
* a nor input straight on outp and outn loads them by the latch state and gave 0.5 mv of memory
xs1n sb s vss vss sg13_lv_nmos w=0.5u l=0.13u
xs1p sb s vdd vdd sg13_lv_pmos w=1u l=0.13u
xr1n rb r vss vss sg13_lv_nmos w=0.5u l=0.13u
xr1p rb r vdd vdd sg13_lv_pmos w=1u l=0.13u
* drive one nor input each
xs2n set sb vss vss sg13_lv_nmos w=0.5u l=0.13u
xs2p set sb vdd vdd sg13_lv_pmos w=1u l=0.13u
xr2n reset rb vss vss sg13_lv_nmos w=0.5u l=0.13u
xr2p reset rb vdd vdd sg13_lv_pmos w=1u l=0.13u

* nor latch
* pmos 3x the nmos for the two-high stack
xq1n q reset vss vss sg13_lv_nmos w=0.5u l=0.13u
xq2n q qb vss vss sg13_lv_nmos w=0.5u l=0.13u
xq1p qmid reset vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xq2p q qb qmid vdd sg13_lv_pmos w=1.5u l=0.13u
xqb1n qb set vss vss sg13_lv_nmos w=0.5u l=0.13u
xqb2n qb q vss vss sg13_lv_nmos w=0.5u l=0.13u
xqb1p qbmid set vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xqb2p qb q qbmid vdd sg13_lv_pmos w=1.5u l=0.13u

* output buffer
* 20 ff in about 50 ps at ss_cold
xbufn flag qb vss vss sg13_lv_nmos w=1u l=0.13u
xbufp flag qb vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends srlatch
