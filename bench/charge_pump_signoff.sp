pump: headroom of the current sources, overdrive of the switches and up and down currents over the control range, preset level, and static offset with the pfd

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include circuit/charge_pump.sp
.include circuit/loop_filter.sp
.include circuit/pfd.sp

vsupply vdd 0 {vdd}

* copy of the divider's output inverter
.subckt fb_driver in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
cw out vss 15f
.ends fb_driver

* pfd and pump, vctrl held through 100 ohm beside a copy of the filter's shunt capacitor, which damp the
* integrator's ringing on the holding source's current
.subckt loop_front ref_source fb_source hold vdd
rhold hold vctrl 100
xc2 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=24
rref ref_source ref 50
cwref ref 0 5f
xfb fb_source fb vdd 0 fb_driver
xpfd ref fb up upb dn dnb vdd 0 pfd
xpump upb dn vctrl 0 0 vdd 0 charge_pump
.ends loop_front

* vctrl ramps from 1.31 to 0.76 V over 2.2 us through sense sources, so that the ringing of the holding
* sources before the ramp stays outside the control range
vsweep sweep 0 pwl(0 1.31 100n 1.31 140n 1.3 2.14u 0.8 2.3u 0.76)

* One reference edge leaves the early pfd's pump pumping up through the ramp, and one feedback edge the late one's
* pumping down. The pulse run then gives the early pump feedback 40 ps ahead of the reference and the late one 40 ps
* behind it.
vref_early ref_early 0 pulse(0 {vdd} 50n 200p 200p 10u 20u)
vfb_early fb_early 0 {vdd}
vsense_early sweep vc_early 0
xearly ref_early fb_early vc_early vdd loop_front
vref_late ref_late 0 0
vfb_late fb_late 0 pulse({vdd} 0 50n 100p 100p 10u 20u)
vsense_late sweep vc_late 0
xlate ref_late fb_late vc_late vdd loop_front

* idle pump with the same load, so that its pin current, the ramp's through the capacitor included, comes off both
vsense_idle sweep vc_idle 0
rhold_idle vc_idle vc_idle_pump 100
xc2_idle vc_idle_pump 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=24
xidle vdd 0 vc_idle_pump 0 0 vdd 0 charge_pump

* held pump
vsense_held sweep vc_held 0
xheld 0 vdd vc_held 0 vdd vdd 0 charge_pump

* preset with hold, vctrl left to the preset driver and the filter
xpreset vdd 0 vc_preset vdd vdd vdd 0 charge_pump
xfilter vc_preset vdd 0 loop_filter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* kept in the constants plot, which destroy leaves alone
let supply = 0
let pulse_level = 1.05

* ramp
save all
save @m.xearly.xpump.xmp1.msky130_fd_pr__pfet_01v8[vds]
save @m.xearly.xpump.xmp1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xearly.xpump.xmp1.msky130_fd_pr__pfet_01v8[vgs]
save @m.xearly.xpump.xmp1.msky130_fd_pr__pfet_01v8[vth]
save @m.xearly.xpump.xmpc1.msky130_fd_pr__pfet_01v8[vds]
save @m.xearly.xpump.xmpc1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xearly.xpump.xmpc1.msky130_fd_pr__pfet_01v8[vgs]
save @m.xearly.xpump.xmpc1.msky130_fd_pr__pfet_01v8[vth]
save @m.xearly.xpump.xmn1.msky130_fd_pr__nfet_01v8[vds]
save @m.xearly.xpump.xmn1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xearly.xpump.xmn1.msky130_fd_pr__nfet_01v8[vgs]
save @m.xearly.xpump.xmn1.msky130_fd_pr__nfet_01v8[vth]
save @m.xearly.xpump.xmnc1.msky130_fd_pr__nfet_01v8[vds]
save @m.xearly.xpump.xmnc1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xearly.xpump.xmnc1.msky130_fd_pr__nfet_01v8[vgs]
save @m.xearly.xpump.xmnc1.msky130_fd_pr__nfet_01v8[vth]
save @m.xearly.xpump.xmp0.msky130_fd_pr__pfet_01v8[vds]
save @m.xearly.xpump.xmp0.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xearly.xpump.xmp0.msky130_fd_pr__pfet_01v8[vgs]
save @m.xearly.xpump.xmp0.msky130_fd_pr__pfet_01v8[vth]
save @m.xearly.xpump.xmpc0.msky130_fd_pr__pfet_01v8[vds]
save @m.xearly.xpump.xmpc0.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xearly.xpump.xmpc0.msky130_fd_pr__pfet_01v8[vgs]
save @m.xearly.xpump.xmpc0.msky130_fd_pr__pfet_01v8[vth]
save @m.xearly.xpump.xmn0.msky130_fd_pr__nfet_01v8[vds]
save @m.xearly.xpump.xmn0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xearly.xpump.xmn0.msky130_fd_pr__nfet_01v8[vgs]
save @m.xearly.xpump.xmn0.msky130_fd_pr__nfet_01v8[vth]
save @m.xearly.xpump.xmnc0.msky130_fd_pr__nfet_01v8[vds]
save @m.xearly.xpump.xmnc0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xearly.xpump.xmnc0.msky130_fd_pr__nfet_01v8[vgs]
save @m.xearly.xpump.xmnc0.msky130_fd_pr__nfet_01v8[vth]
save @m.xearly.xpump.xmn2.msky130_fd_pr__nfet_01v8[vds]
save @m.xearly.xpump.xmn2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xearly.xpump.xmn2.msky130_fd_pr__nfet_01v8[vgs]
save @m.xearly.xpump.xmn2.msky130_fd_pr__nfet_01v8[vth]
save @m.xearly.xpump.xmnc2.msky130_fd_pr__nfet_01v8[vds]
save @m.xearly.xpump.xmnc2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xearly.xpump.xmnc2.msky130_fd_pr__nfet_01v8[vgs]
save @m.xearly.xpump.xmnc2.msky130_fd_pr__nfet_01v8[vth]
save @m.xearly.xpump.xmn3.msky130_fd_pr__nfet_01v8[vds]
save @m.xearly.xpump.xmn3.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xearly.xpump.xmn3.msky130_fd_pr__nfet_01v8[vgs]
save @m.xearly.xpump.xmn3.msky130_fd_pr__nfet_01v8[vth]
save @m.xearly.xpump.xmbp1.msky130_fd_pr__pfet_01v8[vds]
save @m.xearly.xpump.xmbp1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xearly.xpump.xmbp1.msky130_fd_pr__pfet_01v8[vgs]
save @m.xearly.xpump.xmbp1.msky130_fd_pr__pfet_01v8[vth]
save @m.xearly.xpump.xmbp3.msky130_fd_pr__pfet_01v8[vds]
save @m.xearly.xpump.xmbp3.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xearly.xpump.xmbp3.msky130_fd_pr__pfet_01v8[vgs]
save @m.xearly.xpump.xmbp3.msky130_fd_pr__pfet_01v8[vth]
save @m.xearly.xpump.xmtp1.msky130_fd_pr__pfet_01v8_lvt[vds]
save @m.xearly.xpump.xmtp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xearly.xpump.xmtp1.msky130_fd_pr__pfet_01v8_lvt[vgs]
save @m.xearly.xpump.xmtp1.msky130_fd_pr__pfet_01v8_lvt[vth]
save @m.xearly.xpump.xmtp3.msky130_fd_pr__pfet_01v8_lvt[vds]
save @m.xearly.xpump.xmtp3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xearly.xpump.xmtp3.msky130_fd_pr__pfet_01v8_lvt[vgs]
save @m.xearly.xpump.xmtp3.msky130_fd_pr__pfet_01v8_lvt[vth]
save @m.xearly.xpump.xmb2.msky130_fd_pr__nfet_01v8[vds]
save @m.xearly.xpump.xmb2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xearly.xpump.xmb2.msky130_fd_pr__nfet_01v8[vgs]
save @m.xearly.xpump.xmb2.msky130_fd_pr__nfet_01v8[vth]
save @m.xearly.xpump.xmt2.msky130_fd_pr__nfet_01v8_lvt[vds]
save @m.xearly.xpump.xmt2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xearly.xpump.xmt2.msky130_fd_pr__nfet_01v8_lvt[vgs]
save @m.xearly.xpump.xmt2.msky130_fd_pr__nfet_01v8_lvt[vth]
save @m.xearly.xpump.xmdt.msky130_fd_pr__nfet_01v8[vds]
save @m.xearly.xpump.xmdt.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xearly.xpump.xmdt.msky130_fd_pr__nfet_01v8[vgs]
save @m.xearly.xpump.xmdt.msky130_fd_pr__nfet_01v8[vth]
save @m.xearly.xpump.xmdo.msky130_fd_pr__pfet_01v8_lvt[vds]
save @m.xearly.xpump.xmdo.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xearly.xpump.xmdo.msky130_fd_pr__pfet_01v8_lvt[vgs]
save @m.xearly.xpump.xmdo.msky130_fd_pr__pfet_01v8_lvt[vth]
save @m.xlate.xpump.xmp1.msky130_fd_pr__pfet_01v8[vds]
save @m.xlate.xpump.xmp1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xlate.xpump.xmp1.msky130_fd_pr__pfet_01v8[vgs]
save @m.xlate.xpump.xmp1.msky130_fd_pr__pfet_01v8[vth]
save @m.xlate.xpump.xmpc1.msky130_fd_pr__pfet_01v8[vds]
save @m.xlate.xpump.xmpc1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xlate.xpump.xmpc1.msky130_fd_pr__pfet_01v8[vgs]
save @m.xlate.xpump.xmpc1.msky130_fd_pr__pfet_01v8[vth]
save @m.xlate.xpump.xmn1.msky130_fd_pr__nfet_01v8[vds]
save @m.xlate.xpump.xmn1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xlate.xpump.xmn1.msky130_fd_pr__nfet_01v8[vgs]
save @m.xlate.xpump.xmn1.msky130_fd_pr__nfet_01v8[vth]
save @m.xlate.xpump.xmnc1.msky130_fd_pr__nfet_01v8[vds]
save @m.xlate.xpump.xmnc1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xlate.xpump.xmnc1.msky130_fd_pr__nfet_01v8[vgs]
save @m.xlate.xpump.xmnc1.msky130_fd_pr__nfet_01v8[vth]
save @m.xlate.xpump.xmp0.msky130_fd_pr__pfet_01v8[vds]
save @m.xlate.xpump.xmp0.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xlate.xpump.xmp0.msky130_fd_pr__pfet_01v8[vgs]
save @m.xlate.xpump.xmp0.msky130_fd_pr__pfet_01v8[vth]
save @m.xlate.xpump.xmpc0.msky130_fd_pr__pfet_01v8[vds]
save @m.xlate.xpump.xmpc0.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xlate.xpump.xmpc0.msky130_fd_pr__pfet_01v8[vgs]
save @m.xlate.xpump.xmpc0.msky130_fd_pr__pfet_01v8[vth]
save @m.xlate.xpump.xmn0.msky130_fd_pr__nfet_01v8[vds]
save @m.xlate.xpump.xmn0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xlate.xpump.xmn0.msky130_fd_pr__nfet_01v8[vgs]
save @m.xlate.xpump.xmn0.msky130_fd_pr__nfet_01v8[vth]
save @m.xlate.xpump.xmnc0.msky130_fd_pr__nfet_01v8[vds]
save @m.xlate.xpump.xmnc0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xlate.xpump.xmnc0.msky130_fd_pr__nfet_01v8[vgs]
save @m.xlate.xpump.xmnc0.msky130_fd_pr__nfet_01v8[vth]
save @m.xlate.xpump.xmn2.msky130_fd_pr__nfet_01v8[vds]
save @m.xlate.xpump.xmn2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xlate.xpump.xmn2.msky130_fd_pr__nfet_01v8[vgs]
save @m.xlate.xpump.xmn2.msky130_fd_pr__nfet_01v8[vth]
save @m.xlate.xpump.xmnc2.msky130_fd_pr__nfet_01v8[vds]
save @m.xlate.xpump.xmnc2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xlate.xpump.xmnc2.msky130_fd_pr__nfet_01v8[vgs]
save @m.xlate.xpump.xmnc2.msky130_fd_pr__nfet_01v8[vth]
save @m.xlate.xpump.xmn3.msky130_fd_pr__nfet_01v8[vds]
save @m.xlate.xpump.xmn3.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xlate.xpump.xmn3.msky130_fd_pr__nfet_01v8[vgs]
save @m.xlate.xpump.xmn3.msky130_fd_pr__nfet_01v8[vth]
save @m.xlate.xpump.xmbp1.msky130_fd_pr__pfet_01v8[vds]
save @m.xlate.xpump.xmbp1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xlate.xpump.xmbp1.msky130_fd_pr__pfet_01v8[vgs]
save @m.xlate.xpump.xmbp1.msky130_fd_pr__pfet_01v8[vth]
save @m.xlate.xpump.xmbp3.msky130_fd_pr__pfet_01v8[vds]
save @m.xlate.xpump.xmbp3.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xlate.xpump.xmbp3.msky130_fd_pr__pfet_01v8[vgs]
save @m.xlate.xpump.xmbp3.msky130_fd_pr__pfet_01v8[vth]
save @m.xlate.xpump.xmtp1.msky130_fd_pr__pfet_01v8_lvt[vds]
save @m.xlate.xpump.xmtp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xlate.xpump.xmtp1.msky130_fd_pr__pfet_01v8_lvt[vgs]
save @m.xlate.xpump.xmtp1.msky130_fd_pr__pfet_01v8_lvt[vth]
save @m.xlate.xpump.xmtp3.msky130_fd_pr__pfet_01v8_lvt[vds]
save @m.xlate.xpump.xmtp3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xlate.xpump.xmtp3.msky130_fd_pr__pfet_01v8_lvt[vgs]
save @m.xlate.xpump.xmtp3.msky130_fd_pr__pfet_01v8_lvt[vth]
save @m.xlate.xpump.xmb2.msky130_fd_pr__nfet_01v8[vds]
save @m.xlate.xpump.xmb2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xlate.xpump.xmb2.msky130_fd_pr__nfet_01v8[vgs]
save @m.xlate.xpump.xmb2.msky130_fd_pr__nfet_01v8[vth]
save @m.xlate.xpump.xmt2.msky130_fd_pr__nfet_01v8_lvt[vds]
save @m.xlate.xpump.xmt2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xlate.xpump.xmt2.msky130_fd_pr__nfet_01v8_lvt[vgs]
save @m.xlate.xpump.xmt2.msky130_fd_pr__nfet_01v8_lvt[vth]
save @m.xlate.xpump.xmdt.msky130_fd_pr__nfet_01v8[vds]
save @m.xlate.xpump.xmdt.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xlate.xpump.xmdt.msky130_fd_pr__nfet_01v8[vgs]
save @m.xlate.xpump.xmdt.msky130_fd_pr__nfet_01v8[vth]
save @m.xlate.xpump.xmdo.msky130_fd_pr__pfet_01v8_lvt[vds]
save @m.xlate.xpump.xmdo.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xlate.xpump.xmdo.msky130_fd_pr__pfet_01v8_lvt[vgs]
save @m.xlate.xpump.xmdo.msky130_fd_pr__pfet_01v8_lvt[vth]
save @m.xidle.xmp1.msky130_fd_pr__pfet_01v8[vds]
save @m.xidle.xmp1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xidle.xmp1.msky130_fd_pr__pfet_01v8[vgs]
save @m.xidle.xmp1.msky130_fd_pr__pfet_01v8[vth]
save @m.xidle.xmpc1.msky130_fd_pr__pfet_01v8[vds]
save @m.xidle.xmpc1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xidle.xmpc1.msky130_fd_pr__pfet_01v8[vgs]
save @m.xidle.xmpc1.msky130_fd_pr__pfet_01v8[vth]
save @m.xidle.xmn1.msky130_fd_pr__nfet_01v8[vds]
save @m.xidle.xmn1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xidle.xmn1.msky130_fd_pr__nfet_01v8[vgs]
save @m.xidle.xmn1.msky130_fd_pr__nfet_01v8[vth]
save @m.xidle.xmnc1.msky130_fd_pr__nfet_01v8[vds]
save @m.xidle.xmnc1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xidle.xmnc1.msky130_fd_pr__nfet_01v8[vgs]
save @m.xidle.xmnc1.msky130_fd_pr__nfet_01v8[vth]
save @m.xidle.xmp0.msky130_fd_pr__pfet_01v8[vds]
save @m.xidle.xmp0.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xidle.xmp0.msky130_fd_pr__pfet_01v8[vgs]
save @m.xidle.xmp0.msky130_fd_pr__pfet_01v8[vth]
save @m.xidle.xmpc0.msky130_fd_pr__pfet_01v8[vds]
save @m.xidle.xmpc0.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xidle.xmpc0.msky130_fd_pr__pfet_01v8[vgs]
save @m.xidle.xmpc0.msky130_fd_pr__pfet_01v8[vth]
save @m.xidle.xmn0.msky130_fd_pr__nfet_01v8[vds]
save @m.xidle.xmn0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xidle.xmn0.msky130_fd_pr__nfet_01v8[vgs]
save @m.xidle.xmn0.msky130_fd_pr__nfet_01v8[vth]
save @m.xidle.xmnc0.msky130_fd_pr__nfet_01v8[vds]
save @m.xidle.xmnc0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xidle.xmnc0.msky130_fd_pr__nfet_01v8[vgs]
save @m.xidle.xmnc0.msky130_fd_pr__nfet_01v8[vth]
save @m.xidle.xmn2.msky130_fd_pr__nfet_01v8[vds]
save @m.xidle.xmn2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xidle.xmn2.msky130_fd_pr__nfet_01v8[vgs]
save @m.xidle.xmn2.msky130_fd_pr__nfet_01v8[vth]
save @m.xidle.xmnc2.msky130_fd_pr__nfet_01v8[vds]
save @m.xidle.xmnc2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xidle.xmnc2.msky130_fd_pr__nfet_01v8[vgs]
save @m.xidle.xmnc2.msky130_fd_pr__nfet_01v8[vth]
save @m.xidle.xmn3.msky130_fd_pr__nfet_01v8[vds]
save @m.xidle.xmn3.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xidle.xmn3.msky130_fd_pr__nfet_01v8[vgs]
save @m.xidle.xmn3.msky130_fd_pr__nfet_01v8[vth]
save @m.xidle.xmbp1.msky130_fd_pr__pfet_01v8[vds]
save @m.xidle.xmbp1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xidle.xmbp1.msky130_fd_pr__pfet_01v8[vgs]
save @m.xidle.xmbp1.msky130_fd_pr__pfet_01v8[vth]
save @m.xidle.xmbp3.msky130_fd_pr__pfet_01v8[vds]
save @m.xidle.xmbp3.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xidle.xmbp3.msky130_fd_pr__pfet_01v8[vgs]
save @m.xidle.xmbp3.msky130_fd_pr__pfet_01v8[vth]
save @m.xidle.xmtp1.msky130_fd_pr__pfet_01v8_lvt[vds]
save @m.xidle.xmtp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xidle.xmtp1.msky130_fd_pr__pfet_01v8_lvt[vgs]
save @m.xidle.xmtp1.msky130_fd_pr__pfet_01v8_lvt[vth]
save @m.xidle.xmtp3.msky130_fd_pr__pfet_01v8_lvt[vds]
save @m.xidle.xmtp3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xidle.xmtp3.msky130_fd_pr__pfet_01v8_lvt[vgs]
save @m.xidle.xmtp3.msky130_fd_pr__pfet_01v8_lvt[vth]
save @m.xidle.xmb2.msky130_fd_pr__nfet_01v8[vds]
save @m.xidle.xmb2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xidle.xmb2.msky130_fd_pr__nfet_01v8[vgs]
save @m.xidle.xmb2.msky130_fd_pr__nfet_01v8[vth]
save @m.xidle.xmt2.msky130_fd_pr__nfet_01v8_lvt[vds]
save @m.xidle.xmt2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xidle.xmt2.msky130_fd_pr__nfet_01v8_lvt[vgs]
save @m.xidle.xmt2.msky130_fd_pr__nfet_01v8_lvt[vth]
save @m.xidle.xmdt.msky130_fd_pr__nfet_01v8[vds]
save @m.xidle.xmdt.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xidle.xmdt.msky130_fd_pr__nfet_01v8[vgs]
save @m.xidle.xmdt.msky130_fd_pr__nfet_01v8[vth]
save @m.xidle.xmdo.msky130_fd_pr__pfet_01v8_lvt[vds]
save @m.xidle.xmdo.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xidle.xmdo.msky130_fd_pr__pfet_01v8_lvt[vgs]
save @m.xidle.xmdo.msky130_fd_pr__pfet_01v8_lvt[vth]
save @m.xheld.xmp1.msky130_fd_pr__pfet_01v8[vds]
save @m.xheld.xmp1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xheld.xmp1.msky130_fd_pr__pfet_01v8[vgs]
save @m.xheld.xmp1.msky130_fd_pr__pfet_01v8[vth]
save @m.xheld.xmpc1.msky130_fd_pr__pfet_01v8[vds]
save @m.xheld.xmpc1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xheld.xmpc1.msky130_fd_pr__pfet_01v8[vgs]
save @m.xheld.xmpc1.msky130_fd_pr__pfet_01v8[vth]
save @m.xheld.xmn1.msky130_fd_pr__nfet_01v8[vds]
save @m.xheld.xmn1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xheld.xmn1.msky130_fd_pr__nfet_01v8[vgs]
save @m.xheld.xmn1.msky130_fd_pr__nfet_01v8[vth]
save @m.xheld.xmnc1.msky130_fd_pr__nfet_01v8[vds]
save @m.xheld.xmnc1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xheld.xmnc1.msky130_fd_pr__nfet_01v8[vgs]
save @m.xheld.xmnc1.msky130_fd_pr__nfet_01v8[vth]
save @m.xheld.xmp0.msky130_fd_pr__pfet_01v8[vds]
save @m.xheld.xmp0.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xheld.xmp0.msky130_fd_pr__pfet_01v8[vgs]
save @m.xheld.xmp0.msky130_fd_pr__pfet_01v8[vth]
save @m.xheld.xmpc0.msky130_fd_pr__pfet_01v8[vds]
save @m.xheld.xmpc0.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xheld.xmpc0.msky130_fd_pr__pfet_01v8[vgs]
save @m.xheld.xmpc0.msky130_fd_pr__pfet_01v8[vth]
save @m.xheld.xmn0.msky130_fd_pr__nfet_01v8[vds]
save @m.xheld.xmn0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xheld.xmn0.msky130_fd_pr__nfet_01v8[vgs]
save @m.xheld.xmn0.msky130_fd_pr__nfet_01v8[vth]
save @m.xheld.xmnc0.msky130_fd_pr__nfet_01v8[vds]
save @m.xheld.xmnc0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xheld.xmnc0.msky130_fd_pr__nfet_01v8[vgs]
save @m.xheld.xmnc0.msky130_fd_pr__nfet_01v8[vth]
save @m.xheld.xmn2.msky130_fd_pr__nfet_01v8[vds]
save @m.xheld.xmn2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xheld.xmn2.msky130_fd_pr__nfet_01v8[vgs]
save @m.xheld.xmn2.msky130_fd_pr__nfet_01v8[vth]
save @m.xheld.xmnc2.msky130_fd_pr__nfet_01v8[vds]
save @m.xheld.xmnc2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xheld.xmnc2.msky130_fd_pr__nfet_01v8[vgs]
save @m.xheld.xmnc2.msky130_fd_pr__nfet_01v8[vth]
save @m.xheld.xmn3.msky130_fd_pr__nfet_01v8[vds]
save @m.xheld.xmn3.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xheld.xmn3.msky130_fd_pr__nfet_01v8[vgs]
save @m.xheld.xmn3.msky130_fd_pr__nfet_01v8[vth]
save @m.xheld.xmbp1.msky130_fd_pr__pfet_01v8[vds]
save @m.xheld.xmbp1.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xheld.xmbp1.msky130_fd_pr__pfet_01v8[vgs]
save @m.xheld.xmbp1.msky130_fd_pr__pfet_01v8[vth]
save @m.xheld.xmbp3.msky130_fd_pr__pfet_01v8[vds]
save @m.xheld.xmbp3.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xheld.xmbp3.msky130_fd_pr__pfet_01v8[vgs]
save @m.xheld.xmbp3.msky130_fd_pr__pfet_01v8[vth]
save @m.xheld.xmtp1.msky130_fd_pr__pfet_01v8_lvt[vds]
save @m.xheld.xmtp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xheld.xmtp1.msky130_fd_pr__pfet_01v8_lvt[vgs]
save @m.xheld.xmtp1.msky130_fd_pr__pfet_01v8_lvt[vth]
save @m.xheld.xmtp3.msky130_fd_pr__pfet_01v8_lvt[vds]
save @m.xheld.xmtp3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xheld.xmtp3.msky130_fd_pr__pfet_01v8_lvt[vgs]
save @m.xheld.xmtp3.msky130_fd_pr__pfet_01v8_lvt[vth]
save @m.xheld.xmb2.msky130_fd_pr__nfet_01v8[vds]
save @m.xheld.xmb2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xheld.xmb2.msky130_fd_pr__nfet_01v8[vgs]
save @m.xheld.xmb2.msky130_fd_pr__nfet_01v8[vth]
save @m.xheld.xmt2.msky130_fd_pr__nfet_01v8_lvt[vds]
save @m.xheld.xmt2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xheld.xmt2.msky130_fd_pr__nfet_01v8_lvt[vgs]
save @m.xheld.xmt2.msky130_fd_pr__nfet_01v8_lvt[vth]
save @m.xheld.xmdt.msky130_fd_pr__nfet_01v8[vds]
save @m.xheld.xmdt.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xheld.xmdt.msky130_fd_pr__nfet_01v8[vgs]
save @m.xheld.xmdt.msky130_fd_pr__nfet_01v8[vth]
save @m.xheld.xmdo.msky130_fd_pr__pfet_01v8_lvt[vds]
save @m.xheld.xmdo.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xheld.xmdo.msky130_fd_pr__pfet_01v8_lvt[vgs]
save @m.xheld.xmdo.msky130_fd_pr__pfet_01v8_lvt[vth]
save @m.xpreset.xmpr.msky130_fd_pr__pfet_01v8[vds]
save @m.xpreset.xmpr.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xpreset.xmpr.msky130_fd_pr__pfet_01v8[vgs]
save @m.xpreset.xmpr.msky130_fd_pr__pfet_01v8[vth]
save @m.xpreset.xmpt.msky130_fd_pr__nfet_01v8[vds]
save @m.xpreset.xmpt.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xpreset.xmpt.msky130_fd_pr__nfet_01v8[vgs]
save @m.xpreset.xmpt.msky130_fd_pr__nfet_01v8[vth]
save @m.xearly.xpump.xmpup.msky130_fd_pr__pfet_01v8_lvt[vds]
save @m.xearly.xpump.xmpup.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xearly.xpump.xmpup.msky130_fd_pr__pfet_01v8_lvt[vgs]
save @m.xearly.xpump.xmpup.msky130_fd_pr__pfet_01v8_lvt[vth]
save @m.xearly.xpump.xmpdown_dump.msky130_fd_pr__pfet_01v8_lvt[vds]
save @m.xearly.xpump.xmpdown_dump.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xearly.xpump.xmpdown_dump.msky130_fd_pr__pfet_01v8_lvt[vgs]
save @m.xearly.xpump.xmpdown_dump.msky130_fd_pr__pfet_01v8_lvt[vth]
save @m.xlate.xpump.xmpdown.msky130_fd_pr__pfet_01v8_lvt[vds]
save @m.xlate.xpump.xmpdown.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xlate.xpump.xmpdown.msky130_fd_pr__pfet_01v8_lvt[vgs]
save @m.xlate.xpump.xmpdown.msky130_fd_pr__pfet_01v8_lvt[vth]
save @m.xlate.xpump.xmpdump.msky130_fd_pr__pfet_01v8_lvt[vds]
save @m.xlate.xpump.xmpdump.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xlate.xpump.xmpdump.msky130_fd_pr__pfet_01v8_lvt[vgs]
save @m.xlate.xpump.xmpdump.msky130_fd_pr__pfet_01v8_lvt[vth]
save @m.xidle.xmpdump.msky130_fd_pr__pfet_01v8_lvt[vds]
save @m.xidle.xmpdump.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xidle.xmpdump.msky130_fd_pr__pfet_01v8_lvt[vgs]
save @m.xidle.xmpdump.msky130_fd_pr__pfet_01v8_lvt[vth]
save @m.xidle.xmpdown_dump.msky130_fd_pr__pfet_01v8_lvt[vds]
save @m.xidle.xmpdown_dump.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xidle.xmpdown_dump.msky130_fd_pr__pfet_01v8_lvt[vgs]
save @m.xidle.xmpdown_dump.msky130_fd_pr__pfet_01v8_lvt[vth]
save @m.xheld.xmpdump.msky130_fd_pr__pfet_01v8_lvt[vds]
save @m.xheld.xmpdump.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xheld.xmpdump.msky130_fd_pr__pfet_01v8_lvt[vgs]
save @m.xheld.xmpdump.msky130_fd_pr__pfet_01v8_lvt[vth]
save @m.xheld.xmpdown_dump.msky130_fd_pr__pfet_01v8_lvt[vds]
save @m.xheld.xmpdown_dump.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xheld.xmpdown_dump.msky130_fd_pr__pfet_01v8_lvt[vgs]
save @m.xheld.xmpdown_dump.msky130_fd_pr__pfet_01v8_lvt[vth]
save @m.xpreset.xmprs.msky130_fd_pr__pfet_01v8_lvt[vds]
save @m.xpreset.xmprs.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xpreset.xmprs.msky130_fd_pr__pfet_01v8_lvt[vgs]
save @m.xpreset.xmprs.msky130_fd_pr__pfet_01v8_lvt[vth]
save @m.xpreset.xmpts.msky130_fd_pr__nfet_01v8[vds]
save @m.xpreset.xmpts.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xpreset.xmpts.msky130_fd_pr__nfet_01v8[vgs]
save @m.xpreset.xmpts.msky130_fd_pr__nfet_01v8[vth]
tran 20n 2.3u
let supply = v(vdd)[0]
meas tran preset_v find v(vc_preset) at=2.3u

* margins in mV of each state's source devices and of the switches that carry its current
let sat_up_xmp1 = (abs(@m.xearly.xpump.xmp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xearly.xpump.xmp1.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let sat_up_xmpc1 = (abs(@m.xearly.xpump.xmpc1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xearly.xpump.xmpc1.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let sat_up_xmn1 = (abs(@m.xearly.xpump.xmn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xearly.xpump.xmn1.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let sat_up_xmnc1 = (abs(@m.xearly.xpump.xmnc1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xearly.xpump.xmnc1.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let sat_up_xmp0 = (abs(@m.xearly.xpump.xmp0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xearly.xpump.xmp0.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let sat_up_xmpc0 = (abs(@m.xearly.xpump.xmpc0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xearly.xpump.xmpc0.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let sat_up_xmn0 = (abs(@m.xearly.xpump.xmn0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xearly.xpump.xmn0.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let sat_up_xmnc0 = (abs(@m.xearly.xpump.xmnc0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xearly.xpump.xmnc0.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let sat_up_xmn2 = (abs(@m.xearly.xpump.xmn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xearly.xpump.xmn2.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let sat_up_xmnc2 = (abs(@m.xearly.xpump.xmnc2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xearly.xpump.xmnc2.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let sat_up_xmn3 = (abs(@m.xearly.xpump.xmn3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xearly.xpump.xmn3.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let sat_up_xmbp1 = (abs(@m.xearly.xpump.xmbp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xearly.xpump.xmbp1.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let sat_up_xmbp3 = (abs(@m.xearly.xpump.xmbp3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xearly.xpump.xmbp3.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let sat_up_xmtp1 = (abs(@m.xearly.xpump.xmtp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xearly.xpump.xmtp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
let sat_up_xmtp3 = (abs(@m.xearly.xpump.xmtp3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xearly.xpump.xmtp3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
let sat_up_xmb2 = (abs(@m.xearly.xpump.xmb2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xearly.xpump.xmb2.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let sat_up_xmt2 = (abs(@m.xearly.xpump.xmt2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xearly.xpump.xmt2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
let sat_up_xmdt = (abs(@m.xearly.xpump.xmdt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xearly.xpump.xmdt.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let sat_up_xmdo = (abs(@m.xearly.xpump.xmdo.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xearly.xpump.xmdo.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
let sat_down_xmp1 = (abs(@m.xlate.xpump.xmp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xlate.xpump.xmp1.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let sat_down_xmpc1 = (abs(@m.xlate.xpump.xmpc1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xlate.xpump.xmpc1.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let sat_down_xmn1 = (abs(@m.xlate.xpump.xmn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xlate.xpump.xmn1.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let sat_down_xmnc1 = (abs(@m.xlate.xpump.xmnc1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xlate.xpump.xmnc1.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let sat_down_xmp0 = (abs(@m.xlate.xpump.xmp0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xlate.xpump.xmp0.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let sat_down_xmpc0 = (abs(@m.xlate.xpump.xmpc0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xlate.xpump.xmpc0.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let sat_down_xmn0 = (abs(@m.xlate.xpump.xmn0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xlate.xpump.xmn0.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let sat_down_xmnc0 = (abs(@m.xlate.xpump.xmnc0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xlate.xpump.xmnc0.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let sat_down_xmn2 = (abs(@m.xlate.xpump.xmn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xlate.xpump.xmn2.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let sat_down_xmnc2 = (abs(@m.xlate.xpump.xmnc2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xlate.xpump.xmnc2.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let sat_down_xmn3 = (abs(@m.xlate.xpump.xmn3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xlate.xpump.xmn3.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let sat_down_xmbp1 = (abs(@m.xlate.xpump.xmbp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xlate.xpump.xmbp1.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let sat_down_xmbp3 = (abs(@m.xlate.xpump.xmbp3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xlate.xpump.xmbp3.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let sat_down_xmtp1 = (abs(@m.xlate.xpump.xmtp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xlate.xpump.xmtp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
let sat_down_xmtp3 = (abs(@m.xlate.xpump.xmtp3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xlate.xpump.xmtp3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
let sat_down_xmb2 = (abs(@m.xlate.xpump.xmb2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xlate.xpump.xmb2.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let sat_down_xmt2 = (abs(@m.xlate.xpump.xmt2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xlate.xpump.xmt2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
let sat_down_xmdt = (abs(@m.xlate.xpump.xmdt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xlate.xpump.xmdt.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let sat_down_xmdo = (abs(@m.xlate.xpump.xmdo.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xlate.xpump.xmdo.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
let sat_idle_xmp1 = (abs(@m.xidle.xmp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xidle.xmp1.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let sat_idle_xmpc1 = (abs(@m.xidle.xmpc1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xidle.xmpc1.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let sat_idle_xmn1 = (abs(@m.xidle.xmn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xidle.xmn1.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let sat_idle_xmnc1 = (abs(@m.xidle.xmnc1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xidle.xmnc1.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let sat_idle_xmp0 = (abs(@m.xidle.xmp0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xidle.xmp0.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let sat_idle_xmpc0 = (abs(@m.xidle.xmpc0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xidle.xmpc0.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let sat_idle_xmn0 = (abs(@m.xidle.xmn0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xidle.xmn0.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let sat_idle_xmnc0 = (abs(@m.xidle.xmnc0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xidle.xmnc0.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let sat_idle_xmn2 = (abs(@m.xidle.xmn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xidle.xmn2.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let sat_idle_xmnc2 = (abs(@m.xidle.xmnc2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xidle.xmnc2.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let sat_idle_xmn3 = (abs(@m.xidle.xmn3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xidle.xmn3.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let sat_idle_xmbp1 = (abs(@m.xidle.xmbp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xidle.xmbp1.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let sat_idle_xmbp3 = (abs(@m.xidle.xmbp3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xidle.xmbp3.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let sat_idle_xmtp1 = (abs(@m.xidle.xmtp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xidle.xmtp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
let sat_idle_xmtp3 = (abs(@m.xidle.xmtp3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xidle.xmtp3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
let sat_idle_xmb2 = (abs(@m.xidle.xmb2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xidle.xmb2.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let sat_idle_xmt2 = (abs(@m.xidle.xmt2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xidle.xmt2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
let sat_idle_xmdt = (abs(@m.xidle.xmdt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xidle.xmdt.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let sat_idle_xmdo = (abs(@m.xidle.xmdo.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xidle.xmdo.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
let sat_held_xmp1 = (abs(@m.xheld.xmp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xheld.xmp1.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let sat_held_xmpc1 = (abs(@m.xheld.xmpc1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xheld.xmpc1.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let sat_held_xmn1 = (abs(@m.xheld.xmn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xheld.xmn1.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let sat_held_xmnc1 = (abs(@m.xheld.xmnc1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xheld.xmnc1.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let sat_held_xmp0 = (abs(@m.xheld.xmp0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xheld.xmp0.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let sat_held_xmpc0 = (abs(@m.xheld.xmpc0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xheld.xmpc0.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let sat_held_xmn0 = (abs(@m.xheld.xmn0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xheld.xmn0.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let sat_held_xmnc0 = (abs(@m.xheld.xmnc0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xheld.xmnc0.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let sat_held_xmn2 = (abs(@m.xheld.xmn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xheld.xmn2.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let sat_held_xmnc2 = (abs(@m.xheld.xmnc2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xheld.xmnc2.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let sat_held_xmn3 = (abs(@m.xheld.xmn3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xheld.xmn3.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let sat_held_xmbp1 = (abs(@m.xheld.xmbp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xheld.xmbp1.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let sat_held_xmbp3 = (abs(@m.xheld.xmbp3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xheld.xmbp3.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let sat_held_xmtp1 = (abs(@m.xheld.xmtp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xheld.xmtp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
let sat_held_xmtp3 = (abs(@m.xheld.xmtp3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xheld.xmtp3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
let sat_held_xmb2 = (abs(@m.xheld.xmb2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xheld.xmb2.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let sat_held_xmt2 = (abs(@m.xheld.xmt2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xheld.xmt2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1e3
let sat_held_xmdt = (abs(@m.xheld.xmdt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xheld.xmdt.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let sat_held_xmdo = (abs(@m.xheld.xmdo.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xheld.xmdo.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1e3
let sat_preset_xmpr = (abs(@m.xpreset.xmpr.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpreset.xmpr.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let sat_preset_xmpt = (abs(@m.xpreset.xmpt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xpreset.xmpt.msky130_fd_pr__nfet_01v8[vdsat]))*1e3
let od_up_xmpup = (abs(@m.xearly.xpump.xmpup.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xearly.xpump.xmpup.msky130_fd_pr__pfet_01v8_lvt[vth]))*1e3
let od_up_xmpdown_dump = (abs(@m.xearly.xpump.xmpdown_dump.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xearly.xpump.xmpdown_dump.msky130_fd_pr__pfet_01v8_lvt[vth]))*1e3
let od_down_xmpdown = (abs(@m.xlate.xpump.xmpdown.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xlate.xpump.xmpdown.msky130_fd_pr__pfet_01v8_lvt[vth]))*1e3
let od_down_xmpdump = (abs(@m.xlate.xpump.xmpdump.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xlate.xpump.xmpdump.msky130_fd_pr__pfet_01v8_lvt[vth]))*1e3
let od_idle_xmpdump = (abs(@m.xidle.xmpdump.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xidle.xmpdump.msky130_fd_pr__pfet_01v8_lvt[vth]))*1e3
let od_idle_xmpdown_dump = (abs(@m.xidle.xmpdown_dump.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xidle.xmpdown_dump.msky130_fd_pr__pfet_01v8_lvt[vth]))*1e3
let od_held_xmpdump = (abs(@m.xheld.xmpdump.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xheld.xmpdump.msky130_fd_pr__pfet_01v8_lvt[vth]))*1e3
let od_held_xmpdown_dump = (abs(@m.xheld.xmpdown_dump.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xheld.xmpdown_dump.msky130_fd_pr__pfet_01v8_lvt[vth]))*1e3
let od_preset_xmprs = (abs(@m.xpreset.xmprs.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xpreset.xmprs.msky130_fd_pr__pfet_01v8_lvt[vth]))*1e3
let od_preset_xmpts = (abs(@m.xpreset.xmpts.msky130_fd_pr__nfet_01v8[vgs]) - abs(@m.xpreset.xmpts.msky130_fd_pr__nfet_01v8[vth]))*1e3
wrdata pump_sources.txt v(sweep) sat_up_xmp1 sat_up_xmpc1 sat_up_xmn1 sat_up_xmnc1 sat_up_xmp0 sat_up_xmpc0 sat_up_xmn0 sat_up_xmnc0 sat_up_xmn2 sat_up_xmnc2 sat_up_xmn3 sat_up_xmbp1 sat_up_xmbp3 sat_up_xmtp1 sat_up_xmtp3 sat_up_xmb2 sat_up_xmt2 sat_up_xmdt sat_up_xmdo sat_down_xmp1 sat_down_xmpc1 sat_down_xmn1 sat_down_xmnc1 sat_down_xmp0 sat_down_xmpc0 sat_down_xmn0 sat_down_xmnc0 sat_down_xmn2 sat_down_xmnc2 sat_down_xmn3 sat_down_xmbp1 sat_down_xmbp3 sat_down_xmtp1 sat_down_xmtp3 sat_down_xmb2 sat_down_xmt2 sat_down_xmdt sat_down_xmdo sat_idle_xmp1 sat_idle_xmpc1 sat_idle_xmn1 sat_idle_xmnc1 sat_idle_xmp0 sat_idle_xmpc0 sat_idle_xmn0 sat_idle_xmnc0 sat_idle_xmn2 sat_idle_xmnc2 sat_idle_xmn3 sat_idle_xmbp1 sat_idle_xmbp3 sat_idle_xmtp1 sat_idle_xmtp3 sat_idle_xmb2 sat_idle_xmt2 sat_idle_xmdt sat_idle_xmdo sat_held_xmp1 sat_held_xmpc1 sat_held_xmn1 sat_held_xmnc1 sat_held_xmp0 sat_held_xmpc0 sat_held_xmn0 sat_held_xmnc0 sat_held_xmn2 sat_held_xmnc2 sat_held_xmn3 sat_held_xmbp1 sat_held_xmbp3 sat_held_xmtp1 sat_held_xmtp3 sat_held_xmb2 sat_held_xmt2 sat_held_xmdt sat_held_xmdo sat_preset_xmpr sat_preset_xmpt
wrdata pump_switches.txt v(sweep) od_up_xmpup od_up_xmpdown_dump od_down_xmpdown od_down_xmpdump od_idle_xmpdump od_idle_xmpdown_dump od_held_xmpdump od_held_xmpdown_dump od_preset_xmprs od_preset_xmpts
let up_a = -i(vsense_early)
let down_a = i(vsense_late)
let idle_a = i(vsense_idle)
wrdata pump_currents.txt v(sweep) up_a down_a idle_a
destroy all

* pulses at the preset, the second reference edge, at 26 ns, measured and its cycle integrated from 20 to 40 ns
alter @vsweep[pwl] = [ 0 $&pulse_level 1u $&pulse_level ]
alter @vref_early[pulse] = [ 0 $&supply 6n 200p 200p 9.8n 20n ]
alter @vref_late[pulse] = [ 0 $&supply 6n 200p 200p 9.8n 20n ]
alter @vfb_early[pulse] = [ $&supply 0 5.96n 100p 100p 9.9n 20n ]
alter @vfb_late[pulse] = [ $&supply 0 6.04n 100p 100p 9.9n 20n ]
tran 5p 40n 0 10p
let half = supply/2
meas tran error_early trig v(xearly.ref) val=$&half rise=2 targ v(xearly.fb) val=$&half rise=2
meas tran charge_early integ i(vsense_early) from=20n to=40n
meas tran error_late trig v(xlate.ref) val=$&half rise=2 targ v(xlate.fb) val=$&half rise=2
meas tran charge_late integ i(vsense_late) from=20n to=40n

* straight line through the two points, offset where its charge is zero
let pump_gain_ua = (charge_early - charge_late)/(error_late - error_early)*1e6
let pump_offset_ps = (error_early + charge_early/(pump_gain_ua*1e-6))*1e12
print pump_offset_ps pump_gain_ua

* the deck's cpu time
rusage time
.endc

.end
