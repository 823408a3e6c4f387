divider at the fastest band: regulator, ring in band 7 at the top of the control range, cml2cmos, divider and its loads

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuit/regulator.sp
.include ../circuit/ring.sp
.include ../circuit/cml2cmos.sp
.include ../circuit/divider.sp
.include ../circuit/line_driver.sp

.param vdd=1.8
.csparam vsupply_level={vdd}

vsupply vdd 0 {vdd}
vcontrol vctrl 0 1.3
vband0 band0 0 {vdd}
vband1 band1 0 {vdd}
vband2 band2 0 {vdd}

xregulator vctrl vreg vdd 0 regulator
xring vreg band0 band1 band2 outp outn vdd 0 ring
xbuffer outp outn clk vdd 0 cml2cmos
xdivider clk fb_clk vdd 0 divider

* the other loads on clk, with the line parked
vline_en line_en 0 0
xdriver clk line_en line replica vdd 0 line_driver
cline line 0 4p
* The output gate's three clock pins and strap (about 12 fF) are lumped into
* the wire, because its flops would add a quarter to the run.
cwclk clk 0 37f $ buffer to divider, driver and gate

* pfd feedback flop, one logic flop and the wire
xpfd fb_clk vdd vdd 0 0 vdd vdd pfd_q sky130_fd_sc_hd__dfrtp_1
xlogic fb_clk vdd vdd 0 0 vdd vdd logic_q sky130_fd_sc_hd__dfrtp_1
cwfb fb_clk 0 20f

.ic v(xring.stage1p)=0 v(xring.stage1n)=1

.options method=trap klu

.control
set num_threads=1

let mid = 0.5*vsupply_level
let steps_per_cycle = 30
let divide = 16
let feedback_edges = 10
let clock = 0
let tmax = 0
let stop_at = 0
let extensions = 0
let done = 0

define rise(a, b, level) (a lt level) & (b ge level)
define when(t0, dt, a, b, level) t0 + dt*(level - a)/(b - a + (b eq a))
define first(flags, n, index) sortorder((1 - flags)*n + index)
define count(flags) nint(mean(flags)*length(flags))

* A short coarse run finds the clock frequency, so that the counting run can
* take 30 steps a cycle at every corner.
save v(clk)
tran 15p 6n 0 15p
let n = length(time)
let index = vector(n - 1)
let t0 = time[0,n-2]
let dt = time[1,n-1] - t0
let a = v(clk)[0,n-2]
let b = v(clk)[1,n-1]
let up = rise(a, b, mid) & (t0 ge 3n)
let ups = count(up)
if ups < 3
  echo "divider bench: the ring gave only $&ups clock edges in the scout run"
  quit
end
let order = first(up, n, index)
let crossing = when(t0, dt, a, b, mid)
let clock = (ups - 1)/(crossing[order[ups-1]] - crossing[order[0]])
let tmax = 1/(steps_per_cycle*clock)
let stop_at = 2n + (feedback_edges + 0.5)*divide/clock
destroy all

* extend the run until the divider has given enough feedback edges
save v(clk) v(fb_clk)
stop when time = $&stop_at
tran $&tmax 5u 0 $&tmax
while done = 0
  let n = length(time)
  let a = v(fb_clk)[0,n-2]
  let b = v(fb_clk)[1,n-1]
  let edges = count(rise(a, b, mid))
  if (edges ge feedback_edges) | (extensions ge 4)
    let done = 1
* two more clock cycles, so that a clock edge follows the last feedback edge
    let stop_at = time[n-1] + 2/clock
    stop when time = $&stop_at
    resume
  else
    let extensions = extensions + 1
    let stop_at = time[n-1] + (feedback_edges - edges)*divide/clock
    stop when time = $&stop_at
    resume
  end
end

set wr_singlescale
set wr_vecnames
wrdata divider.txt v(clk) v(fb_clk)

* the deck's cpu time
rusage time
.endc

.end
