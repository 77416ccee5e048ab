.subckt divider sensep sensen inp inn vss

* rppd array in drawn order, each divider's top unit centred on its two bottom units
* unit Ru: w 2u, l 115.805u (on the 5 nm grid) is 15.0 kohm at typical with both contact heads, 33 fF of its own on a divided node;
* 15 kohm rather than 10 takes the rail load from 85 to 57 uW and scales the v-to-i and dac currents by 2/3
* each divided node is driven by Ru || 2Ru = 10 kohm
xdummy0 vss vss vss rppd w=2u l=115.805u
xpbottom0 inp pmid vss rppd w=2u l=115.805u
xnbottom0 inn nmid vss rppd w=2u l=115.805u
xptop sensep inp vss rppd w=2u l=115.805u
xntop sensen inn vss rppd w=2u l=115.805u
xpbottom1 pmid vss vss rppd w=2u l=115.805u
xnbottom1 nmid vss vss rppd w=2u l=115.805u
xdummy1 vss vss vss rppd w=2u l=115.805u

* node capacitance, 0.95 pF in all: cmim 770 fF, comparator input 40 fF (its charge a period against
* a slow ramp on one input, clock running), dac drains 55 fF, rppd 33 fF, wiring 56 fF (22 fF in the
* divider and 24 fF in the dac as extracted, 10 fF between the blocks)
xpnode inp vss cap_cmim w=22.6u l=22.6u
xnnode inn vss cap_cmim w=22.6u l=22.6u

* compensation, twice the node capacitance across each top unit (1.89 pF)
xptopc sensep inp cap_cmim w=35.5u l=35.5u
xntopc sensen inn cap_cmim w=35.5u l=35.5u
.ends divider
