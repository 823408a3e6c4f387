detector: the phase detector alone, its decision for a far edge that leads the replica edge and for one that lags it

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include circuit/detector.sp

vdd vdd 0 {vdd}

* replica node: the line driver's replica stage swings it about its running mean of 0.77 to 0.95 V, behind a few
* hundred ohms
vreplica replica_source 0 sin(0.83 0.45 800meg 0 0 0)
rreplica replica_source replica 200

* far receiver's output: full-swing edges of 80 ps behind 1 kohm, moved against the replica edge between runs
vfar far_source 0 pulse(0 {vdd} 0 80p 80p 545p 1.25n)
rfar far_source far 1k

xdut replica far det_early vdd vdd 0 detector

* the control logic's flop that samples det_early
xlogic 0 det_early 0 0 vdd vdd logic_q sky130_fd_sc_hd__dfxtp_1

* the replica receiver's gate starts at mid rail, near its self-bias point, which it reaches in about 20 ns
.ic v(xdut.rxrep_gate)={vdd/2}
.options klu

.csparam supply = {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
setplot const

* 32 cycles: the bias settles over the first 25, and the decision is read over the last four
let period = 1.25e-9
let stop_time = 32*period
let lead = 300e-12
let far_delay = 40e-12
let rep_phase = 0
let far_start = 0

* first run: where the replica edge falls in the cycle once the bias has settled
tran 10p $&stop_time 0 10p
meas tran rep_edge when v(xdut.rep)=0.9 rise=28
if rep_edge < 20*period
  echo detector: the replica receiver gave no 28th rising edge after 25 ns
  quit 1
end
let const.rep_phase = rep_edge - period*floor(rep_edge/period)

* far edge 300 ps before the replica edge, then 300 ps after it
let const.far_start = rep_phase - lead - far_delay
if far_start < 0
  let const.far_start = far_start + period
end
alter @vfar[pulse] = [ 0 $&supply $&far_start 80p 80p 545p 1.25n ]
tran 10p $&stop_time 0 10p
wrdata lead.txt v(far) v(xdut.rep) v(det_early)

let const.far_start = rep_phase + lead - far_delay
if far_start >= period
  let const.far_start = far_start - period
end
alter @vfar[pulse] = [ 0 $&supply $&far_start 80p 80p 545p 1.25n ]
tran 10p $&stop_time 0 10p
wrdata lag.txt v(far) v(xdut.rep) v(det_early)

* the deck's cpu time
rusage time
.endc
.end
