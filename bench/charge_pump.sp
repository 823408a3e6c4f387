* charge pump, currents, dump node and preset level over the control range
* corner: change the section to slow or fast
.lib charge_pump_corners.sp tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuit/charge_pump.sp
.include ../circuit/loop_filter.sp

Vlow low 0 0
Vhigh high 0 {vsup}

* up only, down only, idle and held, vctrl swept through sense sources
Vsweep sweep 0 dc 1.05 ac 1
Vdd_up vdd_up 0 {vsup}
Vsense_up sweep vc_up 0
Xup low low vc_up low low vdd_up 0 charge_pump
Vdd_dn vdd_dn 0 {vsup}
Vsense_dn sweep vc_dn 0
Xdn high high vc_dn low low vdd_dn 0 charge_pump
Vdd_idle vdd_idle 0 {vsup}
Vsense_idle sweep vc_idle 0
Xidle high low vc_idle low low vdd_idle 0 charge_pump
Vdd_held vdd_held 0 {vsup}
Vsense_held sweep vc_held 0
Xheld low high vc_held low high vdd_held 0 charge_pump

* preset with hold, vctrl left to the pump and the filter
Vdd_pre vdd_pre 0 {vsup}
Xpre high low vc_pre high high vdd_pre 0 charge_pump
Xfilter vc_pre vdd_pre 0 loop_filter

.control
set num_threads=1

dc Vsweep 0.8 1.3 0.01
let iup = -i(Vsense_up)*1e6
let idn = i(Vsense_dn)*1e6
let mismatch = 200*(iup-idn)/(iup+idn)
let dump_idle = (v(xidle.dump)-v(sweep))*1e3
let dump_up = (v(xup.dump)-v(sweep))*1e3
let dump_dn = (v(xdn.dump)-v(sweep))*1e3
let leak_idle = abs(i(Vsense_idle))*1e9
let leak_held = abs(i(Vsense_held))*1e9
let branch_ref = abs(@m.xidle.xmpr.msky130_fd_pr__pfet_01v8[id])*1e9
let branch_tail = abs(@m.xidle.xmpt.msky130_fd_pr__nfet_01v8[id])*1e9
let iup_min_ua = vecmin(iup)
let iup_max_ua = vecmax(iup)
let idn_min_ua = vecmin(idn)
let idn_max_ua = vecmax(idn)
let mismatch_min_pct = vecmin(mismatch)
let mismatch_max_pct = vecmax(mismatch)
let dump_error_min_mv = vecmin(dump_idle)
let dump_error_max_mv = vecmax(dump_idle)
let dump_up_only_mv = vecmin(dump_up)
let dump_dn_only_mv = vecmax(dump_dn)
let leak_preset_off_na = vecmax(leak_idle)
let leak_held_na = vecmax(leak_held)
let preset_off_branches_na = vecmax(branch_ref) + vecmax(branch_tail)
let power_uw = -i(Vdd_idle)[25]*v(high)[25]*1e6
let power_preset_uw = -i(Vdd_pre)[25]*v(high)[25]*1e6
print iup_min_ua iup_max_ua idn_min_ua idn_max_ua mismatch_min_pct mismatch_max_pct
print dump_error_min_mv dump_error_max_mv dump_up_only_mv dump_dn_only_mv
print leak_preset_off_na leak_held_na preset_off_branches_na power_uw power_preset_uw

* preset level at the three supplies
dc Vdd_pre 1.71 1.89 0.09
let preset_1v71 = v(vc_pre)[0]
let preset_1v80 = v(vc_pre)[1]
let preset_1v89 = v(vc_pre)[2]
print preset_1v71 preset_1v80 preset_1v89

* dump buffer as a follower at vctrl 1.05 V
ac dec 20 100k 1g
let follow = db(v(xidle.dump)/v(sweep))
meas ac dump_peak_db max follow
meas ac dump_bw_hz when follow=-3 fall=1
.endc

.end
