.subckt core vdd vss clk inp inn flag
xcomparator vdd vss clk inp inn outp outn comparator
xsrlatch vdd vss outp outn flag srlatch

* wire loads
xwinp inp vss cparasitic c=5f
xwinn inn vss cparasitic c=5f
xwclk clk vss cparasitic c=3f
xwoutp outp vss cparasitic c=2f
xwoutn outn vss cparasitic c=2f
xwflag flag vss cparasitic c=3f
.ends core
