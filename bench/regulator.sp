regulator design aid: following error, load step and supply rejection

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/regulator.sp

.param vsup=1.8 rlen=54.5
.options method=trap

* dc grid and supply rejection
vsupply vdd 0 dc {vsup} ac 1
vcontrol vctrl 0 1.05
xregulator vctrl vreg vdd 0 regulator
vload vreg load 0
xrload load 0 sky130_fd_pr__res_generic_po w=10 l={rlen}

* load step, 0.5 mA base and 3.5 mA switched in 200 ps, seen through the strap to the ring
vsupply_step vdd_step 0 {vsup}
vcontrol_step vctrl_step 0 1.05
xregulator_step vctrl_step vreg_step vdd_step 0 regulator
rstrap vreg_step vring sky130_fd_pr__res_generic_m4 w=2 l=100
cwstrap vring 0 100f $ strap to the ring
xrbase vring 0 sky130_fd_pr__res_generic_po w=2 l=80
xrstep vring switch sky130_fd_pr__res_generic_po w=10 l=55
xswitch switch gate_step 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=10 ad=2.9 as=2.9 pd=20.6 ps=20.6
vgate gate_source 0 pulse(0 {vsup} 200n 200p 200p 300n 1u)
rgate gate_source gate_step 50

.control
set num_threads=1

* following error, vctrl 0.8 to 1.3 V and 0.5 to 4 mA
* l of the generic poly load for 0.5 mA and 4 mA at each vctrl
let vctrl_points = vector(3)*0.25 + 0.8
let length_light = (vctrl_points/0.5e-3)/4.82
let length_heavy = (vctrl_points/4e-3)/4.82
echo "# vctrl_v load_ma error_mv"
let point = 0
while point < 3
  let vin = vctrl_points[point]
  let length = length_light[point]
  alterparam rlen = $&length
  reset
  alter vcontrol dc = $&vin
  op
  let iload = i(vload)*1e3
  let error_mv = (v(vreg) - vin)*1e3
  echo "$&vin $&iload $&error_mv"
  let length = length_heavy[point]
  alterparam rlen = $&length
  reset
  alter vcontrol dc = $&vin
  op
  let iload = i(vload)*1e3
  let error_mv = (v(vreg) - vin)*1e3
  echo "$&vin $&iload $&error_mv"
  let point = point + 1
end

* supply rejection at 1.05 V and 2 mA
alterparam rlen = 109
reset
ac dec 20 1e3 1e9
let psrr = db(v(vreg))
meas ac psrr_1mhz_db find psrr at=1e6
meas ac psrr_100khz_db find psrr at=1e5

* load step
tran 0.1n 600n 0 0.1n
meas tran vring_before avg v(vring) from=150n to=199n
meas tran vring_min min v(vring) from=199n to=300n
meas tran vring_loaded avg v(vring) from=450n to=499n
meas tran vreg_loaded avg v(vreg_step) from=450n to=499n
meas tran vring_max max v(vring) from=499n to=600n
let droop_mv = (vring_before - vring_min)*1e3
let release_mv = (vring_max - vring_loaded)*1e3
let load_error_mv = (vreg_loaded - 1.05)*1e3
echo "droop_mv = $&droop_mv"
echo "release_mv = $&release_mv"
echo "load_error_mv = $&load_error_mv"
.endc
.end
