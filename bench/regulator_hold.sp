regulator design aid: supply ripple on vctrl and vreg with the pump in hold

* corner: tt, slow, fast or cold
.lib regulator_corners.sp tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuit/charge_pump.sp
.include ../circuit/loop_filter.sp
.include ../circuit/regulator.sp

.options method=trap
.param light_length=436 heavy_length=54.5

* 50 mV at 1 MHz from the crest, and a still copy whose hold drift is taken off
vripple vdd_ripple 0 sin({vsup} 0.05 1e6 0 0 90)
vstill vdd_still 0 {vsup}

.subckt held vctrl vreg vdd
xpump vdd 0 vctrl 0 vdd vdd 0 charge_pump
xfilter vctrl vdd 0 loop_filter
xregulator vctrl vreg vdd 0 regulator
.ends held

xlight vctrl_light vreg_light vdd_ripple held
xrlight vreg_light 0 sky130_fd_pr__res_generic_po w=10 l={light_length}
xheavy vctrl_heavy vreg_heavy vdd_ripple held
xrheavy vreg_heavy 0 sky130_fd_pr__res_generic_po w=10 l={heavy_length}
xlight_still vctrl_still_light vreg_still_light vdd_still held
xrlight_still vreg_still_light 0 sky130_fd_pr__res_generic_po w=10 l={light_length}
xheavy_still vctrl_still_heavy vreg_still_heavy vdd_still held
xrheavy_still vreg_still_heavy 0 sky130_fd_pr__res_generic_po w=10 l={heavy_length}

* every filter starts at the preset level
.ic v(vctrl_light)=1.05 v(xlight.xfilter.zero)=1.05 v(vctrl_heavy)=1.05 v(xheavy.xfilter.zero)=1.05
.ic v(vctrl_still_light)=1.05 v(xlight_still.xfilter.zero)=1.05
.ic v(vctrl_still_heavy)=1.05 v(xheavy_still.xfilter.zero)=1.05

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
reset

* The hold drift of vctrl is a few uV a microsecond, so the tone is read from the difference with the still copy
* over the last two ripple cycles.
tran 1n 5u 0 1n
linearize v(vctrl_light) v(vctrl_still_light) v(vreg_light) v(vreg_still_light) v(vctrl_heavy) v(vctrl_still_heavy) v(vreg_heavy) v(vreg_still_heavy) v(vdd_ripple)
let dt = time[1] - time[0]
let start = floor(3e-6/dt + 0.5)
let stop = length(time) - 2
let phase = 2*pi*1e6*time[start,stop]
echo "# load (light 0.5 mA, heavy 4 mA) vctrl_ripple_uv vreg_ripple_uv vdd_ripple_mv"
foreach side light heavy
  let vctrl_difference = v(vctrl_$side)[start,stop] - v(vctrl_still_$side)[start,stop]
  let vreg_difference = v(vreg_$side)[start,stop] - v(vreg_still_$side)[start,stop]
  let supply = v(vdd_ripple)[start,stop]
  let vctrl_uv = 2e6*sqrt(mean(vctrl_difference*cos(phase))^2 + mean(vctrl_difference*sin(phase))^2)
  let vreg_uv = 2e6*sqrt(mean(vreg_difference*cos(phase))^2 + mean(vreg_difference*sin(phase))^2)
  let vdd_mv = 2e3*sqrt(mean(supply*cos(phase))^2 + mean(supply*sin(phase))^2)
  echo "$side $&vctrl_uv $&vreg_uv $&vdd_mv"
end

quit
.endc

.end
