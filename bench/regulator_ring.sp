regulator design aid: following error, ripple and a 10 mV vctrl step with the ring running as the load

* corner: tt, slow, fast or cold
.lib regulator_corners.sp tt
.include ../circuit/regulator.sp
.include ../circuit/ring.sp
.include ../circuit/cml2cmos.sp
.include ../circuit/divider.sp

.options method=trap

vsupply vdd 0 {vsup}
vcontrol vctrl 0 pwl(0 1.05 300n 1.05 301n 1.06)

* band 4, near 800 MHz at the preset
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 {vsup}

xregulator vctrl vreg vdd 0 regulator
vringsupply vreg vreg_ring 0
xring vreg_ring band0 band1 band2 outp outn vdd 0 ring
xbuffer outp outn clk vdd 0 cml2cmos
xdivider clk fb_clk vdd 0 divider
cwring outp 0 5f $ ring to buffer
cwringb outn 0 5f
cwclk clk 0 25f $ buffer to divider, driver and gate
cwfb fb_clk 0 15f $ divider to pfd and logic

* Hold the first stage during the operating point, so the ring starts from a definite state.
.ic v(xring.stage1p)=0 v(xring.stage1n)=1

.control
set num_threads=1

tran 25p 600n 0 25p
meas tran ring_current avg i(vringsupply) from=200n to=300n
meas tran ripple pp v(vreg) from=250n to=300n
let ring_ma = ring_current*1e3
let ripple_mv = ripple*1e3
set ring_ma = "$&ring_ma"
set ripple_mv = "$&ripple_mv"

* The ring puts an 800 MHz ripple on vreg, so the figures below are read from a 5 ns running mean.
linearize v(vreg)
let window = 5e-9
let dt = time[1] - time[0]
let shift = floor(window/dt + 0.5)
let n = length(time)
let area = integ(v(vreg))
let running = (area[shift,n-1] - area[0,n-1-shift])/(shift*dt)
let centre = time[shift,n-1] - window/2
let before_start = floor((200e-9 - centre[0])/dt)
let step_start = floor((300e-9 - centre[0])/dt)
let step_stop = floor((400e-9 - centre[0])/dt)
let after_start = floor((450e-9 - centre[0])/dt)
let after_stop = length(centre) - 1
let before = mean(running[before_start,step_start])
let after = mean(running[after_start,after_stop])
let peak = vecmax(running[step_start,step_stop])
let error_mv = (before - 1.05)*1e3
let step_mv = (after - before)*1e3
let overshoot_pct = 100*(peak - after)/(after - before)

* 10 to 90 percent rise of the running mean
let index = vector(step_stop - step_start + 1)
let segment = running[step_start,step_stop]
let above_low = segment gt (before + 0.1*(after - before))
let above_high = segment gt (before + 0.9*(after - before))
let first_low = vecmin((1 - above_low)*length(index) + index)
let first_high = vecmin((1 - above_high)*length(index) + index)
let rise_ns = (first_high - first_low)*dt*1e9

echo "ring load: ring_ma = $ring_ma ripple_pp_mv = $ripple_mv"
echo "following: error_mv = $&error_mv"
echo "step: step_mv = $&step_mv rise_10_90_ns = $&rise_ns overshoot_pct = $&overshoot_pct"

quit
.endc

.end
