trips: comparator trip point at each level on a slow Vmid ramp
* ============================================================================
* trips.sp  -  Vmid trip point at each of the four levels
* ============================================================================
.include ../cells/gaylift_pump.spice

* ----------------------------------------------------------------------------
* Settings
* ----------------------------------------------------------------------------
* One segment a level, 00 to 11 in turn. The level changes at the start of a
* segment while vmid moves to 94 % of the new set point, and vmid then climbs
* to 104 % in 32 us, about 3.3 mV a clock cycle at 2.4 V and 4.4 mV at 3.2 V.
.param set_00  = 2.4
.param set_01  = 2.7
.param set_10  = 3.0
.param set_11  = 3.2
.param low     = 0.94
.param high    = 1.04
.param t_first = 6u
.param segment = 35u
.param t_hold  = 3u
.param t_move  = 1u
.param t_01    = {t_first + segment}
.param t_10    = {t_first + 2*segment}
.param t_11    = {t_first + 3*segment}
.param t_end   = {t_first + 4*segment}

* ----------------------------------------------------------------------------
* Supply and inputs
* ----------------------------------------------------------------------------
vsupply supply 0 {vdd}
rsupply supply vdd 1

venable  enable_in  0 pwl(0 0 500n 0 501n {vdd})
vclock   clock_in   0 pulse(0 {vdd} 100n 1n 1n 249n 500n)
vlevel_1 level_1_in 0 pwl(0 0 {t_10} 0 {t_10 + 2n} {vdd})
vlevel_0 level_0_in 0 pwl(0 0 {t_01} 0 {t_01 + 2n} {vdd} {t_10} {vdd} {t_10 + 2n} 0
+                         {t_11} 0 {t_11 + 2n} {vdd})
xenable_buffer  enable_in  0 0 vdd vdd enable  sky130_fd_sc_hd__buf_2
xclock_buffer   clock_in   0 0 vdd vdd clk     sky130_fd_sc_hd__buf_4
xlevel_1_buffer level_1_in 0 0 vdd vdd level_1 sky130_fd_sc_hd__buf_2
xlevel_0_buffer level_0_in 0 0 vdd vdd level_0 sky130_fd_sc_hd__buf_2

vvmid vmid_in 0 pwl(0 {low*set_00}
+ {t_first + t_hold} {low*set_00} {t_01} {high*set_00}
+ {t_01 + t_move} {low*set_01} {t_01 + t_hold} {low*set_01} {t_10} {high*set_01}
+ {t_10 + t_move} {low*set_10} {t_10 + t_hold} {low*set_10} {t_11} {high*set_10}
+ {t_11 + t_move} {low*set_11} {t_11 + t_hold} {low*set_11} {t_end} {high*set_11})
rvmid vmid_in vmid 1

* ----------------------------------------------------------------------------
* Reference and regulator
* ----------------------------------------------------------------------------
xreference vdd 0 enable vref bias reference
xregulator vdd 0 clk enable level_1 level_0 vref bias vmid skip skip_shifted mid_regulator

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
.save v(vmid) v(skip) v(vdd) v(vref)
.tran 10n {t_end} 0 50n

.control
run
rusage all

* Skip must be low when each ramp starts, and its first rise after that is
* the trip. A level whose skip is already high prints no figure.
meas tran supply_v find v(vdd) at=6u
let half_supply = 0.5*supply_v
meas tran vref_v avg v(vref) from=6u to=146u

meas tran start_00 find v(skip) at=9u
meas tran start_01 find v(skip) at=44u
meas tran start_10 find v(skip) at=79u
meas tran start_11 find v(skip) at=114u
meas tran at_00 when v(skip)=$&half_supply rise=1 td=9u
meas tran at_01 when v(skip)=$&half_supply rise=1 td=44u
meas tran at_10 when v(skip)=$&half_supply rise=1 td=79u
meas tran at_11 when v(skip)=$&half_supply rise=1 td=114u
meas tran trip_00 find v(vmid) at=at_00
meas tran trip_01 find v(vmid) at=at_01
meas tran trip_10 find v(vmid) at=at_10
meas tran trip_11 find v(vmid) at=at_11

* error against the set point in percent, absolute
if start_00 < half_supply & at_00 < 41e-6
  let level00_trip_v = trip_00
  let level00_error_pct = 100*abs(trip_00 - 2.4)/2.4
  print level00_trip_v level00_error_pct
end
if start_01 < half_supply & at_01 < 76e-6
  let level01_trip_v = trip_01
  let level01_error_pct = 100*abs(trip_01 - 2.7)/2.7
  print level01_trip_v level01_error_pct
end
if start_10 < half_supply & at_10 < 111e-6
  let level10_trip_v = trip_10
  let level10_error_pct = 100*abs(trip_10 - 3.0)/3.0
  print level10_trip_v level10_error_pct
end
if start_11 < half_supply & at_11 < 146e-6
  let level11_trip_v = trip_11
  let level11_error_pct = 100*abs(trip_11 - 3.2)/3.2
  print level11_trip_v level11_error_pct
end
print vref_v
.endc
.end
