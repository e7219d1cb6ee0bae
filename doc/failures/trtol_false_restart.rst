False restart with a loosened truncation tolerance
===================================================

Seen on the drive bench at the crossing ss_passives_low, with the options
``reltol=1e-3 method=trap trtol=14 klu`` (``signoff sim crossings/crossings.toml
drive --corner ss_passives_low --samples 0``): with power_down, hiz and drive
steady, ready fell at 90.36 us, outn was reset in mid half-period and
drive.ready_falls read 1. The same run at tt read 0.

Cause. trtol = 14 halves the weight of the truncation error in the step
control, and the sequencer's flip-flops again changed state between clock
edges, the numerical flip of the first circuit's drive runs.

Fix. The benches run with trapezoidal integration at the default trtol
(``reltol=1e-3 method=trap klu``). The same crossing then read ready_falls 0
and met every drive row. Trapezoidal integration alone takes about half the
Newton iterations of gear at the same tolerances (194,902 against 423,953 on
the drive bench at tt, with the schematic core and the single mid pump). The bypass option was tried too and dropped, because
it moved drive.supply_ua at tt from 40.0 to 29.3 uA.
