.subckt gibrel vdd vss sensep sensen vref clk code3 code2 code1 code0 flag refgood
xdivider sensep sensen inp inn vss divider
xbias vdd vss vbn vcp bias
xvtoi vdd vss vref vbn vcp iref icas idet vtoi
xrefgood vdd vss vref vbn idet refgood refgood
xdac vdd vss iref icas code3 code2 code1 code0 inp inn dac
xcore vdd vss clk inp inn flag core

* wire loads between blocks
xwsensep sensep vss cparasitic c=10f
xwsensen sensen vss cparasitic c=10f
xwvref vref vss cparasitic c=5f
xwiref iref vss cparasitic c=5f
xwicas icas vss cparasitic c=5f
xwidet idet vss cparasitic c=5f
xwinp inp vss cparasitic c=10f
xwinn inn vss cparasitic c=10f
.ends gibrel
