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

Fix. Not made yet. The slave must close before the master opens, for
example with the master's and slave's gates taken from two clock phases of
the cell's own non-overlapping pair, or with the data path held by a keeper
that the slave's clock releases. Until then the state count reports each such
capture, and the drive bench's row on it stays open (signoff/pending).
