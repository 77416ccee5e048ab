.subckt divider sensep sensen inp inn vss

* rppd array in drawn order, each divider's top unit centred on its two bottom units
* unit Ru: w 2u, l 115.806u is 15.0 kohm at typical with both contact heads, 33 fF of its own on a divided node;
* 15 kohm rather than 10 takes the rail load from 85 to 57 uW and scales the v-to-i and dac currents by 2/3
* each divided node is driven by Ru || 2Ru = 10 kohm
xdummy0 vss vss vss rppd w=2u l=115.806u
xpbottom0 inp pmid vss rppd w=2u l=115.806u
xnbottom0 inn nmid vss rppd w=2u l=115.806u
xptop sensep inp vss rppd w=2u l=115.806u
xntop sensen inn vss rppd w=2u l=115.806u
xpbottom1 pmid vss vss rppd w=2u l=115.806u
xnbottom1 nmid vss vss rppd w=2u l=115.806u
xdummy1 vss vss vss rppd w=2u l=115.806u

* node capacitance, 0.91 pF in all: cmim 770 fF, comparator input 40 fF (its charge a period against
* a slow ramp on one input, clock running), dac drains 55 fF, rppd 33 fF, wire 10 fF
xpnode inp vss cap_cmim w=22.6u l=22.6u
xnnode inn vss cap_cmim w=22.6u l=22.6u

* compensation, twice the node capacitance across each top unit (1.82 pF)
xptopc sensep inp cap_cmim w=34.8u l=34.8u
xntopc sensen inn cap_cmim w=34.8u l=34.8u

* wire loads
xwpmid pmid vss cparasitic c=2f
xwnmid nmid vss cparasitic c=2f
xwinp inp vss cparasitic c=5f
xwinn inn vss cparasitic c=5f
.ends divider
