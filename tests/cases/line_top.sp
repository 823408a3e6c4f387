.subckt ostinato ref_clk clk_out tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ det_early fb_clk band0 band1 band2 trim0 trim1 trim2 trim3 trim4 cp_preset cp_hold line_en gate_en vdd vdd_line vdd_array vss

* loop
xpfd ref_clk fb_clk up upb dn dnb vdd vss pfd
xpump upb dn vctrl cp_preset cp_hold vdd vss charge_pump
xfilter vctrl vdd vss loop_filter
xregulator vctrl vreg vdd vss regulator
xring vreg band0 band1 band2 outp outn vdd vss ring
xbuffer outp outn clk vdd vss cml2cmos
xdivider clk fb_clk vdd vss divider

* clock line, driven from its own supply pin
xdriver clk line_en line replica vdd_line vss line_driver
xtaps line tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 far line_end
+ trim0 trim1 trim2 trim3 trim4 coil_ret line_en vdd_array vss tap_array
xcoil line_end coil_ret vss coil
xdetector replica far det_early line_en vdd_array vss detector

* core clock
xgate clk gate_en clk_out vdd vss output_gate

* wire loads between blocks
cwvctrl vctrl vss 15f $ pump, filter and regulator input
cwvreg vreg vss 30f $ regulator to ring strap
cwring outp vss 5f $ ring to buffer
cwringb outn vss 5f
cwclk clk vss 25f $ buffer to divider, driver and gate
cwfb fb_clk vss 15f $ divider to pfd and logic
.ends ostinato
