regulator design aid: start-up from a supply ramp with the ring running as the load

* corner: tt, slow, fast or cold
.lib regulator_corners.sp tt
.include ../circuit/regulator.sp
.include ../circuit/ring.sp
.include ../circuit/cml2cmos.sp
.include ../circuit/divider.sp

.options method=trap

* supply and preset ramp together
vsupply vdd 0 pwl(0 0 100n {vsup})
vcontrol vctrl 0 pwl(0 0 100n 1.05)

* band 4, near 800 MHz at the preset
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 pwl(0 0 100n {vsup})

xregulator vctrl vreg vdd 0 regulator
vringsupply vreg vreg_ring 0
xring vreg_ring band0 band1 band2 outp outn vdd 0 ring
xbuffer outp outn clk vdd 0 cml2cmos
xdivider clk fb_clk vdd 0 divider
cwring outp 0 5f $ ring to buffer
cwringb outn 0 5f
cwclk clk 0 25f $ buffer to divider, driver and gate
cwfb fb_clk 0 15f $ divider to pfd and logic

.control
set num_threads=1

tran 25p 2.5u 0 25p uic
meas tran peak max v(vreg) from=100n to=2.5u
let peak_mv = peak*1e3
set peak_mv = "$&peak_mv"

* The ring puts an 800 MHz ripple on vreg, so the time is read from a 5 ns running mean.
linearize v(vreg)
let window = 5e-9
let dt = time[1] - time[0]
let shift = floor(window/dt + 0.5)
let n = length(time)
let area = integ(v(vreg))
let running = (area[shift,n-1] - area[0,n-1-shift])/(shift*dt)
let centre = time[shift,n-1] - window/2
let index = vector(length(centre))
let outside = abs(running - 1.05) gt 5e-3
let last_outside = vecmax(outside*index)
let settled_ns = centre[last_outside]*1e9
let final_mv = running[length(running) - 1]*1e3

echo "start-up: within 5 mV of vctrl after settled_ns = $&settled_ns final_mv = $&final_mv peak_mv = $peak_mv"
if last_outside ge length(centre) - 1
  echo "regulator start-up bench: vreg never settled within 5 mV"
end

quit
.endc

.end
