state count test deck
xdut  clk  d  rb q  vdd 0 block
xhold gate d2 sb q2 vdd 0 latch_set
.end
