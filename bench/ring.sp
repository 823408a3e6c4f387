ring tuning: regulator, ring, buffer and divider load over every band and the control range, the bands at the pump's preset, and the band with every capacitor open over a microsecond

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
xfilter vctrl vdd 0 loop_filter

* The sweep source reaches vctrl through rcontrol, which the preset runs raise
* to 1 Tohm so that only the pump and the filter set vctrl.
vcontrol control 0 1.05
rcontrol control vctrl 1m

xregulator vctrl vreg vdd 0 regulator
xring vreg band0 band1 band2 outp outn vdd 0 ring
xbuffer outp outn clk vdd 0 cml2cmos
xdivider clk fb_clk vdd 0 divider
cwclk clk 0 15f $ clock route to the divider and the other clock loads
cwfb fb_clk 0 20f $ pfd and logic clock pins

* Hold the first stage in one state during the operating point, so the ring
* starts from a definite state instead of its metastable midpoint.
.ic v(xring.stage1p)=0 v(xring.stage1n)=1

.options method=trap klu

.control
set num_threads=1

let vsup = vsupply_level
let mid = 0.5*vsup
let target = 800e6
let grid_low = 0.8
let grid_step = 0.1
let points = 6
let bands_total = 8
let window_cycles = 4
let switch_cycles = 2
let steps_per_cycle = 50
let step_margin = 1.01
let code_step = 0.17
let near_grid = 0.005

* band settling
let settle_band = bands_total - 1
let settle_level = 1.05
let settle_lead = 150n
let settle_span = 1u
let settle_margin = 1.03
let settle_guess = 0

* The regulator recovers from the start of a run, and from a rising step of
* vctrl, with a tail of about 1% in frequency that takes some tens of
* nanoseconds, while a band switch settles within two cycles. Each run
* therefore steps through its bands in one transient, opens with bands whose
* points feed only the overlap, and ends with the bands that set the lowest
* and highest frequencies. The inner points are taken in one run with vctrl
* stepped upwards only, because a falling step leaves the ring up to 3% slow
* for longer than the settle.
compose floor_order values 3 2 1 0 4 5 6 7
compose ceiling_order values 5 4 6 3 2 1 0 7
let scout_settle = 12n
let floor_settle = 40n
let ceiling_settle = 20n
let preset_settle = 40n
let inner_settle = 65n
let step_settle = 35n

define rise(a, b, level) (a lt level) & (b ge level)
define when(t0, dt, a, b, level) t0 + dt*(level - a)/(b - a + (b eq a))
define first(flags, n, index) sortorder((1 - flags)*n + index)
define count(flags) nint(mean(flags)*length(flags))

let slots = bands_total*points
let freq = vector(slots)*0
let needed = vector(slots)*0
let bands = vector(slots)*0
let where = vector(slots)*0
let predicted = vector(slots)*0
let measured = vector(slots)*0
let scout = 0
let boost = 1
let attempt = 0
let pass = 0
let stage = 0
let fastest = 0

echo "# band vctrl_v freq_mhz" > tuning.txt
echo "# band vctrl_v freq_mhz" > preset.txt

* runs: scout, bottom of the range, top of the range, preset, inner points
while stage < 5

  let nbands = 0
  let store = 1
  let cycles = window_cycles
  let preset_run = 0

* a short run of the fastest band at the bottom of the range sets the step of the next
  if stage = 0
    let bands[0] = bands_total - 1
    let where[0] = 0
    let predicted[0] = 0.4e9
    let nbands = 1
    let store = 0
    let cycles = 4
    let settle_first = scout_settle
    set run_name = scout
  end

* the period is close to linear in the band code
  if stage = 1
    let index = 0
    while index < bands_total
      let bands[index] = floor_order[index]
      let where[index] = 0
      let predicted[index] = scout/(1 + code_step*(bands_total - 1 - bands[index]))
      let index = index + 1
    end
    let nbands = bands_total
    let settle_first = floor_settle
    set run_name = bottom
  end

* the fastest band gives 2.9 to 3.3 times its bottom frequency at the top over
* the corners, and a low guess only lengthens a window
  if stage = 2
    let index = 0
    while index < bands_total
      let bands[index] = ceiling_order[index]
      let where[index] = points - 1
      let predicted[index] = 3.3*freq[bands[index]*points]
      let index = index + 1
    end
    let nbands = bands_total
    let settle_first = ceiling_settle
    set run_name = top
  end

* slowest and fastest band, predicted at 1.1 V so that a high preset still gets its steps
  if stage = 3
    let preset_run = 1
    let store = 2
    let bands[0] = 0
    let bands[1] = bands_total - 1
    let index = 0
    while index < 2
      let where[index] = -1
      let low = freq[bands[index]*points]
      let high = freq[bands[index]*points + points - 1]
      let predicted[index] = low + (high - low)*(1.1 - grid_low)/(grid_step*(points - 1))
      let index = index + 1
    end
    let nbands = 2
    let settle_first = preset_settle
    set run_name = preset
  end

* inner grid points that bracket each band's crossing, judged from the points
* measured so far, with both neighbours of a grid point that the crossing nearly meets
  if stage = 4
    let pass = pass + 1
    let band = 0
    while band < bands_total
      let below = -1
      let above = points
      let index = 0
      while index < points
        let value = freq[band*points + index]
        if value > 0
          if value < target
            let below = index
          end
          if (value ge target) & (above = points)
            let above = index
          end
        end
        let index = index + 1
      end
      if (below ge 0) & (above < points) & (above > below + 1)
        let low = freq[band*points + below]
        let high = freq[band*points + above]
        let crossing = below + (above - below)*(target - low)/(high - low)
        let index = below + 1
        while index < above
          let distance = index - crossing
          if abs(distance) < 1 + near_grid/grid_step
            let needed[band*points + index] = 1
          end
          let index = index + 1
        end
      end
      let band = band + 1
    end
    let point = 1
    while point < points - 1
      let band = 0
      while band < bands_total
        if needed[band*points + point] = 1
          let bands[nbands] = band
          let where[nbands] = point
          let low = freq[band*points]
          let high = freq[band*points + points - 1]
          let predicted[nbands] = low + (high - low)*point/(points - 1)
          let nbands = nbands + 1
        end
        let band = band + 1
      end
      let point = point + 1
    end
    let settle_first = inner_settle
    set run_name = inner
    if (nbands = 0) | (pass > 3)
      let stage = 5
      continue
    end
  end

* the transient
  destroy all
  delete all
* At ss, -40 C and 1.71 V true gmin stepping ends some operating points on a false point, with the pump's pbias
* near -10 kV where the relative tolerance is loose, and the transient from there aborts. Each run therefore
* stops at its first time point, and a pbias outside the rails starts it again with gmin stepping skipped, for
* this run and the later ones.
  save v(clk) v(vctrl) v(xpump.pbias)
  if preset_run = 1
    alter rcontrol = 1e12
    alter vpreset dc = $&vsup
  else
    alter rcontrol = 1e-3
    alter vpreset dc = 0
  end
  let fastest = vecmax(predicted[0,nbands-1])
  let tmax = 1/(steps_per_cycle*step_margin*boost*fastest)
  if stage = 0
    let tmax = 1/(25*1e9)
  end
  let measured = vector(slots)*0
  let preset_level = vector(2)*0
  let preset_freq = vector(2)*0
  let preset_found = vector(2)*0
  let rerun = 0
  let segment = 0
  let switch_at = 0
  let now = 0
  let known = 0
  let here = -2

  while segment < nbands
    let code = bands[segment]
    let level0 = vsup*(code % 2)
    let level1 = vsup*(floor(code/2) % 2)
    let level2 = vsup*(floor(code/4) % 2)
    alter vband0 dc = $&level0
    alter vband1 dc = $&level1
    alter vband2 dc = $&level2
    let moved = 0
    if where[segment] <> here
      let moved = 1
      let here = where[segment]
      let known = 0
      let level = grid_low + grid_step*here
      if preset_run = 0
        alter vcontrol dc = $&level
      end
    end

* the next band is predicted from the last two measured at this level
    let guess = predicted[segment]
    if known ge 1
      let guess = guess*last_ratio
    end
    if known ge 2
      let period = last_period + (last_period - prior_period)*(code - last_code)/(last_code - prior_code)
      let guess = 1/period
    end
    if segment = 0
      let window_from = settle_first
    else
      if moved = 1
        let window_from = switch_at + step_settle
      else
        let window_from = switch_at + switch_cycles/guess
      end
    end
    let stop_at = window_from + (cycles + 0.5)/guess
    stop when time = $&stop_at
    if segment = 0
      stop when time > 0
      tran $&tmax 10u 0 $&tmax
      let pbias = v(xpump.pbias)[0]
      if (pbias < 0) | (pbias > vsup)
        echo "ring bench: $run_name run, false operating point with the pump's pbias at $&pbias V, run again from source stepping"
        destroy all
        delete all
        option gminsteps=0
        stop when time > 0
        tran $&tmax 10u 0 $&tmax
        let pbias = v(xpump.pbias)[0]
        if (pbias < 0) | (pbias > vsup)
          echo "ring bench: $run_name run, the pump's pbias is still at $&pbias V"
          quit 1
        end
      end
      delete all
      stop when time = $&stop_at
    end
    resume

* extend the window until it holds enough rising edges
    let done = 0
    let reached = -1
    while done = 0
      let n = length(time)
      let now = time[n-1]
      if now <= reached
        let done = 3
        break
      end
      let reached = now
      let index = vector(n - 1)
      let t0 = time[0,n-2]
      let dt = time[1,n-1] - t0
      let a = v(clk)[0,n-2]
      let b = v(clk)[1,n-1]
      let up = rise(a, b, mid) & (t0 ge window_from)
      let ups = count(up)
      if ups > cycles
        let done = 1
      else
        if now - window_from > 20*(cycles + 1)/guess
          let done = 2
        else
          let rate = guess
          if ups > 2
            let order = first(up, n, index)
            let crossing = when(t0, dt, a, b, mid)
            let rate = (ups - 1)/(crossing[order[ups-1]] - crossing[order[0]])
          end
          let stop_at = now + (cycles + 1.1 - ups)/rate
          stop when time = $&stop_at
          resume
        end
      end
    end

* An aborted transient resumes at the same time point, so it stops the bench instead of looping there.
    if done = 3
      echo "ring bench: $run_name run stopped at $&now s in band $&code, the transient aborted"
      quit 1
    end
    if done = 2
      echo "ring bench: band $&code gave no clock"
    else
      let order = first(up, n, index)
      let crossing = when(t0, dt, a, b, mid)
      let t_first = crossing[order[0]]
      let t_last = crossing[order[cycles]]
      let steps = order[cycles] - order[0]
      let found = cycles/(t_last - t_first)
      let measured[segment] = found
      let last_ratio = found/predicted[segment]
      if known ge 1
        let prior_period = last_period
        let prior_code = last_code
      end
      let last_period = 1/found
      let last_code = code
      let known = known + 1
      if (steps < steps_per_cycle*cycles) & (stage > 0)
        let rerun = 1
      else
        if store = 0
          let scout = found
        end
        if store = 1
          let freq[code*points + here] = found
          let needed[code*points + here] = 0
        end
        if store = 2
          let inside = (time ge t_first) & (time le t_last)
          let preset_level[segment] = mean(v(vctrl)*inside)/mean(inside)
          let preset_freq[segment] = found
          let preset_found[segment] = 1
        end
      end
    end
    let segment = segment + 1
    let switch_at = now
  end

  let time_points = length(time)
  echo "ring bench: $run_name run, $&nbands points, $&time_points time points"

* A preset run that will be rerun writes nothing, so that a band measured in both runs is listed once.
  if (preset_run = 1) & ((rerun = 0) | (attempt ge 2))
    let segment = 0
    while segment < nbands
      if preset_found[segment] = 1
        let code = bands[segment]
        let level = preset_level[segment]
        let freq_mhz = preset_freq[segment]/1e6
        echo "$&code $&level $&freq_mhz" >> preset.txt
        if code = settle_band
          let settle_guess = preset_freq[segment]
        end
      end
      let segment = segment + 1
    end
  end

* A window with fewer than 50 steps a cycle reruns the whole run with the step
* set by the fastest band measured.
  if (rerun = 1) & (attempt < 2)
    let attempt = attempt + 1
    let boost = 1.02*vecmax(measured[0,nbands-1])/fastest
    continue
  end
  let attempt = 0
  let boost = 1
  if stage < 4
    let stage = stage + 1
  end
end

let band = 0
while band < bands_total
  let index = 0
  while index < points
    let value = freq[band*points + index]
    if value > 0
      let level = grid_low + grid_step*index
      let freq_mhz = value/1e6
      echo "$&band $&level $&freq_mhz" >> tuning.txt
    end
    let index = index + 1
  end
  let band = band + 1
end

* The band with every capacitor open runs at a fixed vctrl for a microsecond,
* and the post script compares its frequency near 100 ns with that near 1 us.
* The run opens in band 0, whose closed switches hold every plate at vss,
* because from an operating point the regulator's own start leaves vreg
* 0.25 mV low at 100 ns, which at slow is 0.048% of the band. The step
* comes from the same band at the preset, a few mV below 1.05 V, with a 3%
* margin.
if settle_guess = 0
  echo "ring bench: no frequency of band $&settle_band at the preset to set the settling run's step"
  quit 1
end
destroy all
delete all
save v(outp) v(outn) v(vreg) v(band0) v(xpump.pbias)
alter rcontrol = 1e-3
alter vpreset dc = 0
alter vcontrol dc = $&settle_level
alter vband0 dc = 0
alter vband1 dc = 0
alter vband2 dc = 0
let tmax = 1/(steps_per_cycle*settle_margin*settle_guess)
let settle_end = settle_lead + settle_span
stop when time > 0
tran $&tmax $&settle_end 0 $&tmax
let pbias = v(xpump.pbias)[0]
if (pbias < 0) | (pbias > vsup)
  echo "ring bench: settling run, false operating point with the pump's pbias at $&pbias V, run again from source stepping"
  destroy all
  delete all
  option gminsteps=0
  stop when time > 0
  tran $&tmax $&settle_end 0 $&tmax
  let pbias = v(xpump.pbias)[0]
  if (pbias < 0) | (pbias > vsup)
    echo "ring bench: settling run, the pump's pbias is still at $&pbias V"
    quit 1
  end
end
delete all
stop when time = $&settle_lead
resume
let level0 = vsup*(settle_band % 2)
let level1 = vsup*(floor(settle_band/2) % 2)
let level2 = vsup*(floor(settle_band/4) % 2)
alter vband0 dc = $&level0
alter vband1 dc = $&level1
alter vband2 dc = $&level2
resume
let time_points = length(time)
echo "ring bench: settling run, band $&settle_band at $&settle_level V, $&time_points time points"
let vdiff = v(outp) - v(outn)
wrdata settling.txt vdiff v(vreg) v(band0)

quit
.endc

.end
