taps: resonant clock line with its trim search, far-tap duty and tap skew

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include circuit/cml2cmos.sp
.include circuit/line_driver.sp
.include circuit/tap_array.sp
.include circuit/coil.sp
.include circuit/detector.sp


* supplies, one for each block so that each one's power can be read
vdd vdd 0 {vdd}
vdriver vdd vdd_driver 0
varray vdd vdd_array 0
vdetector vdd vdd_detector 0

* ring outputs, complementary with 150 ps edges behind 1 kohm
vringp ringp 0 pulse(0 1.0 0 150p 150p 475p 1.25n)
vringn ringn 0 pulse(1.0 0 0 150p 150p 475p 1.25n)
rringp ringp inp 1k
rringn ringn inn 1k
xbuffer inp inn clk vdd 0 cml2cmos

* line
venable line_en 0 {vdd}
xdriver clk line_en drive replica vdd_driver 0 line_driver
vprobe drive line 0
xtaps line tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 far line_end
+ trim0 trim1 trim2 trim3 trim4 coil_ret vdd_array 0 tap_array
xcoil line_end coil_ret 0 coil
xdetector replica far det_early vdd_detector 0 detector

* trim code, set from the control block
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 {vdd}

* sampler clock buffers, each carrying 30 ff of clock pins
xload0 tap0 0 0 vdd vdd sampler0 sky130_fd_sc_hd__clkbuf_4
xload1 tap1 0 0 vdd vdd sampler1 sky130_fd_sc_hd__clkbuf_4
xload2 tap2 0 0 vdd vdd sampler2 sky130_fd_sc_hd__clkbuf_4
xload3 tap3 0 0 vdd vdd sampler3 sky130_fd_sc_hd__clkbuf_4
xload4 tap4 0 0 vdd vdd sampler4 sky130_fd_sc_hd__clkbuf_4
xload5 tap5 0 0 vdd vdd sampler5 sky130_fd_sc_hd__clkbuf_4
xload6 tap6 0 0 vdd vdd sampler6 sky130_fd_sc_hd__clkbuf_4
xload7 tap7 0 0 vdd vdd sampler7 sky130_fd_sc_hd__clkbuf_4
xload8 tap8 0 0 vdd vdd sampler8 sky130_fd_sc_hd__clkbuf_4
xload9 tap9 0 0 vdd vdd sampler9 sky130_fd_sc_hd__clkbuf_4
xload10 tap10 0 0 vdd vdd sampler10 sky130_fd_sc_hd__clkbuf_4
xload11 tap11 0 0 vdd vdd sampler11 sky130_fd_sc_hd__clkbuf_4
xload12 tap12 0 0 vdd vdd sampler12 sky130_fd_sc_hd__clkbuf_4
xload13 tap13 0 0 vdd vdd sampler13 sky130_fd_sc_hd__clkbuf_4
xload14 tap14 0 0 vdd vdd sampler14 sky130_fd_sc_hd__clkbuf_4
xload15 tap15 0 0 vdd vdd sampler15 sky130_fd_sc_hd__clkbuf_4
csampler0 sampler0 0 30f
csampler1 sampler1 0 30f
csampler2 sampler2 0 30f
csampler3 sampler3 0 30f
csampler4 sampler4 0 30f
csampler5 sampler5 0 30f
csampler6 sampler6 0 30f
csampler7 sampler7 0 30f
csampler8 sampler8 0 30f
csampler9 sampler9 0 30f
csampler10 sampler10 0 30f
csampler11 sampler11 0 30f
csampler12 sampler12 0 30f
csampler13 sampler13 0 30f
csampler14 sampler14 0 30f
csampler15 sampler15 0 30f

* start the coil return at mid rail, because its own time constant is some 40 cycles
.ic v(coil_ret)={vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

setplot const
let supply = 0
let code = 16
let period = 1.25e-9
let angle = 0
let frequency = 800
op
let const.supply = v(vdd)
destroy all

* The tank phase is the phase of the far end's fundamental against that of the driver's output current, so zero
* phase is resonance whatever the replica does. Jobs 0 to 2 sweep the code coarsely at 800 MHz, jobs 3 and 4 take
* the two codes around the zero, and jobs 5 and 6 move the clock at code 16 to find the resonance.
compose coarse values 0 16 31
let tank = vector(32)*0 + 1000
let job = 0
let zero_code = -1
let refine_low = 0
let refine_high = 0
let phase_770 = 0
let phase_830 = 0

while job < 7
  if job < 3
    let code = coarse[job]
  end
  if job = 3
    let code = refine_low
  end
  if job = 4
    let code = refine_high
  end
  if job = 5
    let code = 16
    let period = 1/770e6
  end
  if job = 6
    let period = 1/830e6
  end
  let skip = 0
  if job >= 3
    if job < 5
      if tank[code] < 999
        let skip = 1
      end
    end
  end
  if skip = 0
    let level0 = supply*(code - 2*floor(code/2))
    let level1 = supply*(floor(code/2) - 2*floor(code/4))
    let level2 = supply*(floor(code/4) - 2*floor(code/8))
    let level3 = supply*(floor(code/8) - 2*floor(code/16))
    let level4 = supply*floor(code/16)
    alter vtrim0 dc = $&level0
    alter vtrim1 dc = $&level1
    alter vtrim2 dc = $&level2
    alter vtrim3 dc = $&level3
    alter vtrim4 dc = $&level4
    let width = period/2 - 150e-12
    alter @vringp[pulse] = [ 0 1.0 0 150p 150p $&width $&period ]
    alter @vringn[pulse] = [ 1.0 0 0 150p 150p $&width $&period ]
    let start = 6*period
    let stop = 12*period
    tran 25p $&stop $&start 25p
    linearize v(line_end) i(vprobe)
    let omega = 2*pi/const.period
    let vfar = mean(v(line_end)*cos(omega*time)) - j(mean(v(line_end)*sin(omega*time)))
    let idrive = mean(i(vprobe)*cos(omega*time)) - j(mean(i(vprobe)*sin(omega*time)))
    let turn = ph(vfar) - ph(idrive)
    if turn > pi
      let turn = turn - 2*pi
    end
    if turn < -pi
      let turn = turn + 2*pi
    end
    let const.angle = turn*180/pi
    destroy all
    let frequency = 1e-6/period
    echo sweep code $&code frequency $&frequency MHz tank phase $&angle deg
    if job < 5
      let tank[code] = angle
    end
    if job = 5
      let phase_770 = angle
    end
    if job = 6
      let phase_830 = angle
    end
  end

  * bracket the zero between two measured codes, then interpolate it
  if job = 2
    let index = 0
    while index < 2
      let low = coarse[index]
      let high = coarse[index + 1]
      if tank[low] > 0
        if tank[high] <= 0
          let guess = low + (high - low)*tank[low]/(tank[low] - tank[high])
          let refine_low = floor(guess)
          let refine_high = refine_low + 1
        end
      end
      let index = index + 1
    end
    if refine_high = 0
      if tank[0] <= 0
        let refine_low = 0
      else
        let refine_low = 30
      end
      let refine_high = refine_low + 1
    end
  end
  if job = 4
    let zero_code = refine_low + tank[refine_low]/(tank[refine_low] - tank[refine_high])
  end
  let job = job + 1
end

* resonance at code 16, where the tank phase crosses zero against frequency
if tank[16] > 0
  let slope = (phase_830 - tank[16])/30
else
  let slope = (tank[16] - phase_770)/30
end
let resonance = 800 - tank[16]/slope

* Binary search from the msb with the detector alone, as the control logic does. It runs as one transient that
* stops every 16 cycles for a decision, so the line, the coil return and the receivers' bias never restart. Each
* step averages the last 8 cycles, after the line and the receivers' bias have settled on the new code.
let period = 1.25e-9
alter @vringp[pulse] = [ 0 1.0 0 150p 150p 475p 1.25n ]
alter @vringn[pulse] = [ 1.0 0 0 150p 150p 475p 1.25n ]
let settled = 0
let weight = 16
let code = 16
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = $&supply
let decision = 30e-9
let window = 0
stop when time = 30n
stop when time = 50n
stop when time = 70n
stop when time = 90n
tran 25p 110n 0 25p
while weight >= 1
  if weight < 16
    resume
  end
  let const.window = decision - 10e-9
  meas tran sampled avg v(det_early) from=$&window to=$&decision
  if sampled > supply/2
    let const.settled = code
  end
  echo search code $&code det_early mean $&sampled V
  let const.weight = floor(weight/2)
  let const.code = settled + weight
  let const.level0 = supply*(code - 2*floor(code/2))
  let const.level1 = supply*(floor(code/2) - 2*floor(code/4))
  let const.level2 = supply*(floor(code/4) - 2*floor(code/8))
  let const.level3 = supply*(floor(code/8) - 2*floor(code/16))
  let const.level4 = supply*floor(code/16)
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2
  alter vtrim3 dc = $&level3
  alter vtrim4 dc = $&level4
  let const.decision = decision + 20e-9
end
destroy all
delete all

let margin = settled
if 31 - settled < margin
  let margin = 31 - settled
end
echo zero-phase code $&zero_code
let resonance_mhz = resonance
let trim_code = settled
let trim_margin_codes = margin
let detector_offset_codes = abs(settled - zero_code)
print resonance_mhz trim_code trim_margin_codes detector_offset_codes

* Waveforms at the settled code for the duty and skew figures. The window starts at 30 ns, because the
* receivers' bias moves from its dc point to its running point with a time constant of 10 to 15 ns.
let code = settled
let level0 = supply*(code - 2*floor(code/2))
let level1 = supply*(floor(code/2) - 2*floor(code/4))
let level2 = supply*(floor(code/4) - 2*floor(code/8))
let level3 = supply*(floor(code/8) - 2*floor(code/16))
let level4 = supply*floor(code/16)
alter vtrim0 dc = $&level0
alter vtrim1 dc = $&level1
alter vtrim2 dc = $&level2
alter vtrim3 dc = $&level3
alter vtrim4 dc = $&level4
tran 6.25p 40n 30n 6.25p
meas tran driver_current avg i(vdriver) from=30n to=40n
meas tran array_current avg i(varray) from=30n to=40n
meas tran detector_current avg i(vdetector) from=30n to=40n
let power_driver_mw = 1000*supply*driver_current
let power_array_mw = 1000*supply*array_current
let power_detector_mw = 1000*supply*detector_current
print power_driver_mw power_array_mw power_detector_mw
wrdata taps.txt v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(far)
.endc
.end
