Flow report stalled on a clock-tree dummy load
==============================================

Seen on the logic_flow bench: the stock flow's final report, which saves
layout images, never finished once the clock tree builder had added a dummy
load, because the load's output pin is left unconnected. The bench would then
have failed only at its time-out.

Cause. The sequencer's clock tree has eight sinks, and the builder balanced
them with a dummy load cell.

Fix. The tree is built with -dont_use_dummy_load (CTS_ARGS in
flow/config.mk). The first constraints also used
set_disable_clock_gating_check, which OpenSTA does not have and which stopped
the flow at its first step. The count's clear through the enable net is a
false path with its reason in flow/constraint.sdc instead.
