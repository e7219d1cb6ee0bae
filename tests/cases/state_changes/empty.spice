* a netlist without storage elements
.subckt block clk d rb q vdd vss
r1 clk q 1k
.ends block
