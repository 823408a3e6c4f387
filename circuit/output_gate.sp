.subckt output_gate clk gate_en clk_out vdd vss

* enable synchroniser
* gate_en may move at any phase of clk, so the second flop gives the first a full period to resolve
Xsync1 clk gate_en vss vss vdd vdd sync1 sky130_fd_sc_hd__dfxtp_1 $ smallest flop, drives one d pin
Xsync2 clk sync1 vss vss vdd vdd gate sky130_fd_sc_hd__dfxtp_1 $ smallest flop, drives one gate pin

* clock gate
* gate moves a clock-to-q after the rising edge, while the latch is opaque, and settles before it opens at the falling edge
Xclkgate clk gate vss vss vdd vdd clk_out sky130_fd_sc_hd__dlclkp_1 $ smallest clock gate, rises in about 200 ps into the clkbuf_16 input

* wire loads
Cwclk clk vss 4f $ clock strap to three cells
Cwsync1 sync1 vss 1f $ abutted flops
Cwgate gate vss 1f $ abutted to the clock gate
Cwout clk_out vss 5f $ route to the core clock buffer

.ends output_gate
