regulator design aid: small vctrl steps at 0.5 and 4 mA, and a 0.5 to 4 mA load step

* corner: tt, slow, fast or cold
.lib regulator_corners.sp tt
.include ../circuit/regulator.sp

.options method=trap
.param light_length=436 heavy_length=54.5 base_length=436 switched_length=62

vsupply vdd 0 {vsup}

* 10 mV steps on vctrl
vcontrol_step vctrl_step 0 pwl(0 1.05 100n 1.05 101n 1.06)
xregulator_light vctrl_step vreg_light vdd 0 regulator
xrlight vreg_light 0 sky130_fd_pr__res_generic_po w=10 l={light_length}
xregulator_heavy vctrl_step vreg_heavy vdd 0 regulator
xrheavy vreg_heavy 0 sky130_fd_pr__res_generic_po w=10 l={heavy_length}

* load step seen through the strap to the ring
vcontrol vctrl 0 1.05
xregulator_load vctrl vreg_load vdd 0 regulator
rstrap vreg_load vring sky130_fd_pr__res_generic_m4 w=2 l=100
cwstrap vring 0 100f $ strap to the ring
xrbase vring 0 sky130_fd_pr__res_generic_po w=10 l={base_length}
xrswitched vring switch sky130_fd_pr__res_generic_po w=10 l={switched_length}
xswitch switch gate_load 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=10 ad=2.9 as=2.9 pd=20.6 ps=20.6
vgate gate_source 0 pulse(0 {vsup} 350n 200p 200p 200n 1u)
rgate gate_source gate_load 50

* sheet probe, sizes the loads at this corner
vprobe probe 0 1
xrprobe probe 0 sky130_fd_pr__res_generic_po w=10 l=54.5

.control
set num_threads=1

op
let ohm_per_um = -1/i(vprobe)/54.5
let light = 1.05/(0.5e-3*ohm_per_um)
let heavy = 1.05/(4e-3*ohm_per_um)
alterparam light_length = $&light
alterparam heavy_length = $&heavy
alterparam base_length = $&light
let switched = 1.05/(3.5e-3*ohm_per_um)
alterparam switched_length = $&switched
reset

tran 0.05n 700n 0 0.05n

* step response
foreach side light heavy
  meas tran before_$side avg v(vreg_$side) from=80n to=99n
  meas tran after_$side avg v(vreg_$side) from=250n to=300n
  meas tran peak_$side max v(vreg_$side) from=100n to=250n
  let span = after_$side - before_$side
  let overshoot_pct = 100*(peak_$side - after_$side)/span
  let low_level = before_$side + 0.1*span
  let high_level = before_$side + 0.9*span
  meas tran rise_start_$side when v(vreg_$side)=$&low_level rise=1
  meas tran rise_end_$side when v(vreg_$side)=$&high_level rise=1
  let rise_ns = (rise_end_$side - rise_start_$side)*1e9
  let step_mv = span*1e3
  echo "step $side: step_mv = $&step_mv rise_10_90_ns = $&rise_ns overshoot_pct = $&overshoot_pct"
end

* load step
meas tran ring_before avg v(vring) from=300n to=349n
meas tran ring_min min v(vring) from=349n to=450n
meas tran ring_loaded avg v(vring) from=500n to=549n
meas tran reg_loaded avg v(vreg_load) from=500n to=549n
meas tran ring_max max v(vring) from=549n to=700n
let droop_mv = (ring_before - ring_min)*1e3
let release_mv = (ring_max - ring_loaded)*1e3
let load_error_mv = (reg_loaded - 1.05)*1e3
echo "load step: droop_mv = $&droop_mv release_mv = $&release_mv load_error_mv = $&load_error_mv"

quit
.endc

.end
