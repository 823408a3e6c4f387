* charge pump, currents over the control range and the preset under hold at typical
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuit/charge_pump.sp

.param vsup=1.8 edge=150e-12 period=20e-9 short=250e-12 long=12e-9

Vdrv vdrv 0 {vsup}
Vlow low 0 0
Vhigh high 0 {vsup}

* currents and idle power, vctrl swept through sense sources
Vsweep sweep 0 1.05
Vdd_up vdd_up 0 {vsup}
Vsense_up sweep vc_up 0
Xup low low vc_up low low vdd_up 0 charge_pump
Vdd_dn vdd_dn 0 {vsup}
Vsense_dn sweep vc_dn 0
Xdn high high vc_dn low low vdd_dn 0 charge_pump
Vdd_idle vdd_idle 0 {vsup}
Xidle high low sweep low low vdd_idle 0 charge_pump

* pfd-like pulses from kit inverters behind 50 ohm, long up or long down
Vup_long src_a 0 pulse(0 {vsup} 5n {edge} {edge} {long} {period})
Ra src_a in_a 50
Xdrv_a in_a 0 0 vdrv vdrv upb_a sky130_fd_sc_hd__inv_1
Vdn_short src_b 0 pulse({vsup} 0 5n {edge} {edge} {short} {period})
Rb src_b in_b 50
Xdrv_b in_b 0 0 vdrv vdrv dn_a sky130_fd_sc_hd__inv_1
Vup_short src_c 0 pulse(0 {vsup} 5n {edge} {edge} {short} {period})
Rc src_c in_c 50
Xdrv_c in_c 0 0 vdrv vdrv upb_b sky130_fd_sc_hd__inv_1
Vdn_long src_d 0 pulse({vsup} 0 5n {edge} {edge} {long} {period})
Rd src_d in_d 50
Xdrv_d in_d 0 0 vdrv vdrv dn_b sky130_fd_sc_hd__inv_1

* preset and hold from the logic, asserted throughout
Vpreset src_p 0 {vsup}
Rp src_p preset 50
Vhold src_h 0 {vsup}
Rh src_h hold 50

* preset from 0.6 V under long up pulses, and from 1.5 V under long down pulses
Vdd_rise vdd_rise 0 {vsup}
Xrise upb_a dn_a vc_rise preset hold vdd_rise 0 charge_pump
Xrise_r1 vc_rise c1_rise 0 sky130_fd_pr__res_high_po_0p69 l=20.1
Xrise_c1 c1_rise 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=150
Xrise_c2 vc_rise 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=40
Vdd_fall vdd_fall 0 {vsup}
Xfall upb_b dn_b vc_fall preset hold vdd_fall 0 charge_pump
Xfall_r1 vc_fall c1_fall 0 sky130_fd_pr__res_high_po_0p69 l=20.1
Xfall_c1 c1_fall 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=150
Xfall_c2 vc_fall 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=40

.ic v(vc_rise)=0.6 v(c1_rise)=0.6 v(vc_fall)=1.5 v(c1_fall)=1.5

.control
set num_threads=1
set vsup = 1.8

dc Vsweep 0.8 1.3 0.01
let iup = -i(Vsense_up)*1e6
let idn = i(Vsense_dn)*1e6
let mismatch = 200*(iup-idn)/(iup+idn)
let iup_min_ua = vecmin(iup)
let iup_max_ua = vecmax(iup)
let idn_min_ua = vecmin(idn)
let idn_max_ua = vecmax(idn)
let mismatch_min_pct = vecmin(mismatch)
let mismatch_max_pct = vecmax(mismatch)
let power_idle_uw = -i(Vdd_idle)[25]*$vsup*1e6
print iup_min_ua iup_max_ua idn_min_ua idn_max_ua mismatch_min_pct mismatch_max_pct power_idle_uw

* reference level with no pulses, from the operating point, which ignores .ic
op
set vpreset = "$&v(vc_rise)"

* the settling time is taken as the last crossing of a 10 mV band around the reference
tran 100p 3u
let vpreset_v = $vpreset
let band_low = vpreset_v - 0.01
let band_high = vpreset_v + 0.01
meas tran rise_1us_v find v(vc_rise) at=1u
meas tran fall_1us_v find v(vc_fall) at=1u
meas tran rise_settle_s when v(vc_rise)=$&band_low cross=last
meas tran fall_settle_s when v(vc_fall)=$&band_high cross=last
meas tran rise_end_v find v(vc_rise) at=3u
meas tran fall_end_v find v(vc_fall) at=3u
meas tran preset_a avg i(Vdd_rise) from=2u to=3u
let rise_settle_ns = rise_settle_s*1e9
let fall_settle_ns = fall_settle_s*1e9
let rise_held_mv = (rise_end_v - vpreset_v)*1e3
let fall_held_mv = (fall_end_v - vpreset_v)*1e3
let power_preset_uw = -preset_a*$vsup*1e6
print vpreset_v rise_1us_v fall_1us_v rise_settle_ns fall_settle_ns rise_held_mv fall_held_mv power_preset_uw
.endc

.end
