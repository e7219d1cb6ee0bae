refloop: loop gain of the reference amplifier
* ============================================================================
* refloop.sp  -  reference amplifier loop gain and phase margin
* ============================================================================
.include ../cells/reference.spice

* ----------------------------------------------------------------------------
* Supply and enable
* ----------------------------------------------------------------------------
vsupply supply 0 {vdd}
rsupply supply vdd 1
vground vss 0 0
venable enable 0 {vdd}

* ----------------------------------------------------------------------------
* Reference with its loop broken
* ----------------------------------------------------------------------------
* The loop is opened between the amplifier output and the mirror gate. The
* inductor closes it at DC and the capacitor injects the test signal at every
* analysed frequency.
xcore    vdd vss output gate vref reference_core
xcontrol vdd vss enable vref output reference_control
lbreak output gate 1e12
cinject  gate inject 1
vinject  inject 0 dc 0 ac 1
cload    gate vss 60f $ regulator mirror gates on bias
cvref    vref vss 50f

* ----------------------------------------------------------------------------
* Loop gain
* ----------------------------------------------------------------------------
.control
ac dec 20 10 1e9
rusage all
let gain = -v(output)/v(gate)
let gain_db = db(gain)
let phase_deg = 180/pi*cph(gain)
meas ac f_unity_hz when gain_db=0 fall=1
meas ac phase_deg_unity find phase_deg at=f_unity_hz
let phase_margin_deg = 180 + phase_deg_unity
meas ac dc_gain_db find gain_db at=10
meas ac dc_phase_deg find phase_deg at=10
print phase_margin_deg
.endc
.end
