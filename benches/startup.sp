startup: reference wake-up after a supply ramp
* ============================================================================
* startup.sp  -  reference settling after enable rises
* ============================================================================
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/reference.spice

* ----------------------------------------------------------------------------
* Supply and enable
* ----------------------------------------------------------------------------
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1
vground vss 0 0

venable enable_in 0 pwl(0 0 20u 0 20.1u {vdd})
xbuffer enable_in vss vss vdd vdd enable sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Reference and its load
* ----------------------------------------------------------------------------
xreference vdd vss enable vref bias reference
cvref vref vss 50f $ two comparator gates and their wiring

* ----------------------------------------------------------------------------
* Settling
* ----------------------------------------------------------------------------
* The probe starts above the upper band edge, so its last fall through that
* edge exists even when vref never overshoots.
bprobe probe 0 v=v(vref) + (time < 20.05u ? 2 : 0)

.control
tran 20n 60u
meas tran t_enable when v(enable)=0.8 rise=1
meas tran vref_v find v(vref) at=60u
let band_low = 0.99*vref_v
let band_high = 1.01*vref_v
meas tran t_low when v(vref)=$&band_low cross=last
meas tran t_high when v(probe)=$&band_high cross=last
let settle_us = 1e6*((t_low + t_high + abs(t_low - t_high))/2 - t_enable)
print settle_us
.endc
.end
