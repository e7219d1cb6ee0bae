* storage elements for the state count tests
.subckt block clk d rb q vdd vss
x1 clk d rb q vdd vss flip_flop_reset
.ends block

.subckt flip_flop_reset clk d reset_b q vdd vss
.ends flip_flop_reset

.subckt latch_set gate d set_b q vdd vss
.ends latch_set
