* charge pump, preset pull-in and hold with the pfd pulsing
* corner: change the section to slow or fast
.lib charge_pump_corners.sp tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuit/charge_pump.sp
.include ../circuit/pfd.sp

* the first cut's filter, 10.1 k, 30 pF and 1.8 pF
.subckt filter_first_cut vctrl vdd vss
xr1 vctrl zero vss sky130_fd_pr__res_high_po w=1 l=30
xc1 vss zero vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 m=10 ad=5.8 as=5.8 pd=40.6 ps=40.6
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cw1 vctrl vss 20f
cw2 zero vss 10f
.ends filter_first_cut

* filter resized for the 1.65 MHz crossover, 7.1 k, 79 pF and 2.3 pF
.subckt filter_resized vctrl vdd vss
xr1 vctrl zero vss sky130_fd_pr__res_high_po w=1 l=20.7
xc1 vss zero vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 m=26 ad=5.8 as=5.8 pd=40.6 ps=40.6
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=34 l=34
cw1 vctrl vss 20f
cw2 zero vss 10f
.ends filter_resized

* copy of the divider's output inverter
.subckt fb_driver in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
cw out vss 15f
.ends fb_driver

* pfd and pump, the pfd on the bench supply so that vdd_pump carries the pump alone
.subckt loop_front ref_source fb_source preset hold vctrl vdd_pump vdd_bench
rref ref_source ref 50
xfb fb_source fb vdd_bench 0 fb_driver
xpfd ref fb up upb dn dnb vdd_bench 0 pfd
xpump upb dn vctrl preset hold vdd_pump 0 charge_pump
.ends loop_front

Vbench vdd_bench 0 {vsup}
Vref ref_source 0 pulse(0 {vsup} 5n 200p 200p 9.8n 20n)
* feedback 5 ns late gives long up pulses, 5 ns early long down pulses
Vfb_late fb_late 0 pulse({vsup} 0 10n 100p 100p 9.9n 20n)
Vfb_early fb_early 0 pulse({vsup} 0 0 100p 100p 9.9n 20n)
Vpreset preset 0 {vsup}
Vhold hold 0 {vsup}
Vnone none 0 0

* 1, 2: first-cut filter from 0.6 V and 1.5 V, 3, 4: resized filter, 5: hold alone at 1.05 V
Vdd1 vdd1 0 {vsup}
X1 ref_source fb_late preset hold vc1 vdd1 vdd_bench loop_front
Xf1 vc1 vdd1 0 filter_first_cut
Vdd2 vdd2 0 {vsup}
X2 ref_source fb_early preset hold vc2 vdd2 vdd_bench loop_front
Xf2 vc2 vdd2 0 filter_first_cut
Vdd3 vdd3 0 {vsup}
X3 ref_source fb_late preset hold vc3 vdd3 vdd_bench loop_front
Xf3 vc3 vdd3 0 filter_resized
Vdd4 vdd4 0 {vsup}
X4 ref_source fb_early preset hold vc4 vdd4 vdd_bench loop_front
Xf4 vc4 vdd4 0 filter_resized
Vdd5 vdd5 0 {vsup}
X5 ref_source fb_late none hold vc5 vdd5 vdd_bench loop_front
Xf5 vc5 vdd5 0 filter_first_cut

.ic v(vc1)=0.6 v(xf1.zero)=0.6 v(vc2)=1.5 v(xf2.zero)=1.5 v(vc3)=0.6 v(xf3.zero)=0.6
.ic v(vc4)=1.5 v(xf4.zero)=1.5 v(vc5)=1.05 v(xf5.zero)=1.05

.control
set num_threads=1

* preset level from the operating point, which ignores .ic
op
set preset_level = "$&v(vc1)"

* settling is the last exit from a 10 mV band around the preset level
tran 100p 3u
let preset_v = $preset_level
let band_low = preset_v - 0.01
let band_high = preset_v + 0.01
meas tran settle_rise_s when v(vc1)=$&band_low cross=last
meas tran settle_fall_s when v(vc2)=$&band_high cross=last
meas tran settle_rise_resized_s when v(vc3)=$&band_low cross=last
meas tran settle_fall_resized_s when v(vc4)=$&band_high cross=last
meas tran rise_1us find v(vc1) at=1u
meas tran fall_1us find v(vc2) at=1u
meas tran rise_resized_1us find v(vc3) at=1u
meas tran fall_resized_1us find v(vc4) at=1u
meas tran rise_peak max v(vc1) from=0.2u to=3u
meas tran fall_dip min v(vc2) from=0.2u to=3u
meas tran rise_resized_peak max v(vc3) from=0.2u to=3u
meas tran fall_resized_dip min v(vc4) from=0.2u to=3u
let dev1 = abs(v(vc1) - preset_v)
let dev2 = abs(v(vc2) - preset_v)
let dev3 = abs(v(vc3) - preset_v)
let dev4 = abs(v(vc4) - preset_v)
meas tran held1 max dev1 from=2u to=3u
meas tran held2 max dev2 from=2u to=3u
meas tran held3 max dev3 from=2u to=3u
meas tran held4 max dev4 from=2u to=3u
meas tran hold_start find v(vc5) at=0.1u
meas tran hold_end find v(vc5) at=3u
meas tran supply_preset avg i(Vdd1) from=2u to=3u
meas tran supply_hold avg i(Vdd5) from=2u to=3u
let settle_rise_ns = settle_rise_s*1e9
let settle_fall_ns = settle_fall_s*1e9
let settle_rise_resized_ns = settle_rise_resized_s*1e9
let settle_fall_resized_ns = settle_fall_resized_s*1e9
let overshoot_mv = 1e3*max(max(rise_peak - preset_v, preset_v - fall_dip), max(rise_resized_peak - preset_v, preset_v - fall_resized_dip))
let held_preset_mv = 1e3*max(max(held1, held2), max(held3, held4))
let hold_drift_mv = 1e3*(hold_end - hold_start)
let power_preset_uw = -supply_preset*v(vdd_bench)[0]*1e6
let power_hold_uw = -supply_hold*v(vdd_bench)[0]*1e6
print preset_v settle_rise_ns settle_fall_ns settle_rise_resized_ns settle_fall_resized_ns
print rise_1us fall_1us rise_resized_1us fall_resized_1us
print overshoot_mv held_preset_mv hold_drift_mv power_preset_uw power_hold_uw
.endc

.end
