* divider, division over the input range at typical
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuit/divider.sp

.param vsup=1.8 fin=800e6 edge=150e-12

* clock through a kit inverter, like the cml2cmos output stage
Vsup vdd 0 {vsup}
Vdut vdd_dut 0 {vsup}
Vclk src 0 pulse(0 {vsup} 0.2n {edge} {edge} {0.5/fin-edge} {1/fin})
Xdrive src 0 0 vdd vdd clk_drive sky130_fd_sc_hd__inv_2
Vsense clk_drive clk 0

Xdut clk fb_clk vdd_dut 0 divider

* pfd feedback flop, one logic flop and the wire
Xpfd fb_clk vdd vdd 0 0 vdd vdd pfd_q sky130_fd_sc_hd__dfrtp_1
Xlogic fb_clk vdd vdd 0 0 vdd vdd logic_q sky130_fd_sc_hd__dfrtp_1
Cwfb fb_clk 0 20f

* TSPC has no reset, so every run starts the stages from a mixed state
.ic v(xdut.q1)=1.8 v(xdut.a1)=1.8 v(xdut.b1)=0 v(xdut.q2)=0 v(xdut.a2)=0 v(xdut.b2)=1.8
+ v(xdut.q3)=1.8 v(xdut.a3)=0 v(xdut.b3)=0 v(xdut.q4)=0 v(xdut.a4)=1.8 v(xdut.b4)=1.8

.control
set num_threads=1
set vsup = 1.8
let cycles = 8

foreach f 500e6 640e6 800e6 960e6 1.3e9
  alterparam fin=$f
  reset
  let period = 1/$f
  let tstop = 16*cycles*period
  let tmax = period/60
  tran $&tmax $&tstop 0 $&tmax uic

  * last three output periods, after the start-up has settled
  let t0 = tstop - 4*16*period
  let t1 = tstop - 16*period
  let out1 = 0
  let out2 = 0
  let out3 = 0
  meas tran out1 trig v(fb_clk) val=0.9 td=$&t0 rise=1 targ v(fb_clk) val=0.9 td=$&t0 rise=2
  meas tran out2 trig v(fb_clk) val=0.9 td=$&t0 rise=2 targ v(fb_clk) val=0.9 td=$&t0 rise=3
  meas tran out3 trig v(fb_clk) val=0.9 td=$&t0 rise=3 targ v(fb_clk) val=0.9 td=$&t0 rise=4
  let ratio_min = min(out1, min(out2, out3))/period
  let ratio_max = max(out1, max(out2, out3))/period

  let rise = 0
  let fall = 0
  meas tran rise trig v(fb_clk) val=0.18 td=$&t0 rise=1 targ v(fb_clk) val=1.62 td=$&t0 rise=1
  meas tran fall trig v(fb_clk) val=1.62 td=$&t0 fall=1 targ v(fb_clk) val=0.18 td=$&t0 fall=1

  let idut = 0
  meas tran idut avg i(vdut) from=$&t0 to=$&t1

  * charge into clk over one rising edge gives the switched input capacitance
  let edge_at = 0
  meas tran edge_at when v(clk)=0.9 rise=last
  let qa = edge_at - 0.2*period
  let qb = edge_at + 0.4*period
  let qclk = 0
  meas tran qclk integ i(vsense) from=$&qa to=$&qb

  let power_uw = -idut*$vsup*1e6
  let rise_ps = rise*1e12
  let fall_ps = fall*1e12
  let cin_ff = qclk/$vsup*1e15
  echo "fin = $f"
  if out1 > 0 & out2 > 0 & out3 > 0 & rise > 0 & fall > 0 & idut < 0 & qclk > 0
    if ratio_min > 15.9 & ratio_max < 16.1
      echo "division = 16"
    else
      echo "division wrong"
    end
  else
    echo "measure failed"
  end
  print ratio_min ratio_max rise_ps fall_ps power_uw cin_ff
end
.endc

.end
