output gate: enable, disable and loss-of-reference drop swept over the clock period

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuit/cml2cmos.sp
.include ../circuit/divider.sp
.include ../circuit/line_driver.sp
.include ../circuit/output_gate.sp

.param vdd=1.8
.param period=1.25n
.param edge=150p
* ring swing on vreg near lock
.param vring=1.0

vsupply vdd 0 {vdd}
vgatesupply vdd_gate 0 {vdd}

* ring-like differential clock
vringp ringp 0 pulse(0 {vring} 0 {edge} {edge} {period/2-edge} {period})
vringn ringn 0 pulse({vring} 0 0 {edge} {edge} {period/2-edge} {period})
rringp ringp inp 1k
rringn ringn inn 1k

xbuffer inp inn clk vdd 0 cml2cmos

* the other loads on clk, with the line parked
xdivider clk fb_clk vdd 0 divider
cwfb fb_clk 0 20f $ pfd and logic clock pins
xline clk 0 line replica vdd 0 line_driver

* enable pattern
* sweep_n gives 16 enables of 5 periods that step by a sixteenth of the period, so enable and disable both cover it
* drop_n gives 16 enables of 1.4 periods on the half steps, dropped while the synchroniser is still busy
vsweep sweep_n 0 pulse({vdd} 0 {6*period} 100p 100p {5*period} {10*period+period/16} 16)
vdrop drop_n 0 pulse({vdd} 0 {172*period+period/32} 100p 100p {1.4*period} {7*period+period/16} 16)
xenable sweep_n drop_n 0 0 vdd vdd gate_en sky130_fd_sc_hd__nand2_1
cwen gate_en 0 10f $ route from the control logic

xdut clk gate_en clk_out vdd_gate 0 output_gate
xcore clk_out 0 0 vdd vdd core_clk sky130_fd_sc_hd__clkbuf_16
cwcore core_clk 0 100f $ core clock tree

.options method=trap klu
.tran 5p {290*period} 0 12.5p

.control
set num_threads=1
run

* waveforms for bench/gate_post.py, which measures them
set wr_singlescale
set wr_vecnames
wrdata gate.txt v(clk) v(clk_out) v(xdut.gate) i(vgatesupply)

* the deck's cpu time
rusage time
.endc

.end
