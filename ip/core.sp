.subckt core vdd vss clk inp inn flag
xcomparator vdd vss clk inp inn outp outn comparator
xsrlatch vdd vss outp outn flag srlatch
.ends core
