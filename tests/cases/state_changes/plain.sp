state count test deck without storage elements
xdut  clk  d  rb q  vdd 0 block
.end
