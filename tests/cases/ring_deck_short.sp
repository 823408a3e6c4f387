ring tuning: regulator, ring, buffer and divider load over every band and the control range, and the bands at the pump's preset

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuit/charge_pump.sp
.include ../circuit/loop_filter.sp
.include ../circuit/regulator.sp
.include ../circuit/ring.sp
.include ../circuit/cml2cmos.sp
.include ../circuit/divider.sp

.param vdd=1.8
.csparam vsupply_level={vdd}

vsupply vdd 0 {vdd}
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0

* pump inputs at logic levels, each through the on-resistance of a logic output
vpreset preset_level 0 0
rpreset preset_level cp_preset 1k
vhold hold_level 0 {vdd}
rhold hold_level cp_hold 1k
vupb upb_level 0 {vdd}
rupb upb_level upb 1k
vdn dn_level 0 0
rdn dn_level dn 1k

xpump upb dn vctrl cp_preset cp_hold vdd 0 charge_pump
