Own flip-flop taking data at the falling clock edge
===================================================

Seen by the state count of the drive bench at tt in the CI run of commit
756e9a8: the clock driver's skip_shifted flip-flop (flip_flop_set, clocked
on the rising edge of ck1_b) set its output at 28.5355 us, on the falling
edge of ck1_b, with its data skip_shifted high since the middle of the high
phase. The skip flip-flop did the same in sample 4 at 74.85 us.

Cause. The flip-flop's master opens through its PMOS as soon as the clock
falls, while the slave's PMOS, gated by the local inverted clock, closes only
an inverter delay later. For that delay the two latches are open together,
and data that changed while the clock was high races through to the output.
The 20 fF on each storage node slows the race but does not stop it at tt.

Fix. Each flip-flop now buffers its clock twice, and all four transmission
gates take their gates from the two local copies (clkb and clk_buffered),
as the kit's dfrtp_1 does. At a falling clock edge the slave's PMOS and the
master's NMOS switch together on clkb, and the master's PMOS opens as the
slave's NMOS closes, when clk_buffered falls one inverter delay later. The two
latches are then open together only through their NMOS devices, for the
delay of one lightly loaded inverter, against the two 20 fF nodes that data
must cross to reach the slave. A drive run at tt with the fix
(``signoff sim signoff/gaylift_pump.toml drive --corner tt --samples 0``)
counted no stray change and no missing plate cycle.
