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
vringp ringp_pulse 0 pulse(0 1.0 0 150p 150p 475p 1.25n)
vringn ringn_pulse 0 pulse(1.0 0 0 150p 150p 475p 1.25n)

* The same edges without breakpoints, for the wake-up run alone. A pulse source cuts the step to a tenth at each of
* its four corners a cycle, and at the fast corner that gave the wake-up run 65 points a cycle and 13% more
* iterations.
.param ring_shaped = 0
.func ring_edge(x) {min(1, max(0, x/150p))}
.func ring_wave(x) {ring_edge(x - 1.25n*floor(x/1.25n)) - ring_edge(x - 1.25n*floor(x/1.25n) - 625p)}
bringp ringp ringp_pulse v = {ring_shaped}*ring_wave(time)
bringn ringn ringn_pulse v = {ring_shaped}*(1 - ring_wave(time))
rringp ringp inp 1k
rringn ringn inn 1k
xbuffer inp inn clk vdd 0 cml2cmos

* line, enabled throughout but for the wake-up run
venable line_en 0 pulse({vdd} {vdd} 0 100p 100p 1 2)
xdriver clk line_en drive replica vdd_driver 0 line_driver
vprobe drive line 0
xtaps line tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 far line_end
+ trim0 trim1 trim2 trim3 trim4 coil_ret line_en vdd_array 0 tap_array
xcoil line_end coil_ret 0 coil
xdetector replica far det_early line_en vdd_detector 0 detector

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

* Starting points of the slow nodes. From the static driver's level the replica receiver would take some 100 ns
* to reach its running bias, the return of the replica's load 19 to 50 ns a time constant, and the coil return 80
* to 300 ns. The replica node runs at a mean of 0.77 to 0.95 V at the three corners and its receiver's gate within
* 9 mV of mid rail. The nominal run measures all three below. The return has no DC path but the replica's load, so
* the operating point starts it at the replica's level. Given an .ic of its own, it stopped runs at the slow and
* fast corners with a time step too small.
.param ret_start = {vdd/2}
.param replica_start = 0.86
.param gate_start = {vdd/2}
.ic v(coil_ret)={ret_start} v(replica)={replica_start} v(xdetector.rxrep_gate)={gate_start}

* signoff sets MC_MM_SWITCH to 1 in a mismatch sample and to 0 in the nominal run
.csparam mismatch_run = {MC_MM_SWITCH}
.csparam supply = {vdd}
.csparam replica_stated = {replica_start}

* At the fast corner the operating point needs stepping. Few gmin steps hand it to source stepping, which reaches
* the same point (within 2 uV) in a fifth of the time.
.option gminsteps=5
* KLU: about 6% faster than the sparse solver here, figures within 0.01% of it
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

setplot const
let nominal = -1
if mismatch_run = 0
  let nominal = 1
end
if mismatch_run = 1
  let nominal = 0
end
if nominal < 0
  echo taps: MC_MM_SWITCH reads $&mismatch_run and is neither 0 nor 1, so the run kind is unknown
  quit 1
end

* Timing in clock cycles. The nominal run waits 30 ns for the far receiver's bias and 8.75 ns a step, because its
* settled code is held against the zero-phase code. A sample's duty and skew move by under 0.01% and 0.05 ps a
* code, so each of its steps only follows the tank (2.7 ns time constant) until the jump before it has settled to
* about half a code. Both then measure duty, skew and power in a run of their own at the settled code.
let period = 1.25e-9
compose step_cycles values 6 5 4 3 3
let decision_cycles = 1
if nominal = 1
  compose step_cycles values 24 7 7 7 7 7 7 7 7 7 7 7 7 7 7 7 7 7 7 7
  let decision_cycles = 3
end
let settle_cycles = 8
let window_cycles = 4

let replica_start = 0
let replica_first = 0
let replica_second = 0
let load_first = 0
let gate_start = 0
let drive_high = 0
let drive_low = 0
let ret_first = 0
let ret_second = 0
let from_time = 0
let window_start = 0
let window_stop = 0
let power_driver_mw = 0
let power_array_mw = 0
let power_detector_mw = 0
let ret_start = supply/2
let off_ret = 0
let off_replica = 0
let off_gate = 0
let wake_on = 0
let wake_stop = 0
let wake_check = 0
let wake_window = 64*period
let wake_shift = 32*period
let wake_sample = 25e-12
let wake_samples = 64*period/wake_sample
let wake_agreement = 0.05e-3
let wake_ratio_limit = 0.9
let step_one = vector(18)*0
let step_two = vector(18)*0
let last_level = vector(18)*0
let settled_now = vector(18)*0
let settled_before = vector(18)*0
let ratio_now = 0

* The nominal run starts with two runs of six cycles, long enough for the line to ring up. The first gives the
* replica receiver's gate, which settles at the mean of its first stage (0.84 V a volt against it). The coil
* return settles where the driver's mean current is zero, and the replica's return where the mean current of its
* load is zero. The second run starts both 0.1 V toward those points and gives a line through both currents that
* crosses zero there. Samples keep the starting points above, as the first cut did, because the two runs would add
* about a fifth to the bench's time. Against a start at its running point the mid-rail coil return moves a
* sample's duty by up to 0.8% and, at the slow corner, its code by several codes.
if nominal = 1
  let lead_stop = 6*period
  let lead_from = 5*period
  tran 25p $&lead_stop $&lead_from 25p
  let load = v(replica) - v(xdriver.replica_return)
  meas tran load_mean avg load from=$&lead_from to=$&lead_stop
  meas tran gate_mean avg v(xdetector.rxrep_gate) from=$&lead_from to=$&lead_stop
  meas tran amp_mean avg v(xdetector.rxrep_amp) from=$&lead_from to=$&lead_stop
  meas tran drive_mean avg i(vprobe) from=$&lead_from to=$&lead_stop
  let const.load_first = load_mean
  let const.gate_start = gate_mean + (amp_mean - gate_mean)/1.84
  let const.drive_high = drive_mean
  destroy all
  let ret_first = ret_start
  let ret_second = ret_start - 0.1
  if drive_high > 0
    let ret_second = ret_start + 0.1
  end
  let replica_first = replica_stated
  let replica_second = replica_stated - 0.1
  if load_first > 0
    let replica_second = replica_stated + 0.1
  end
  alterparam ret_start = $&ret_second
  alterparam replica_start = $&replica_second
  reset
  tran 25p $&lead_stop $&lead_from 25p
  meas tran drive_low avg i(vprobe) from=$&lead_from to=$&lead_stop
  let load = v(replica) - v(xdriver.replica_return)
  meas tran load_second avg load from=$&lead_from to=$&lead_stop
  let const.ret_start = ret_first + (ret_second - ret_first)*drive_high/(drive_high - drive_low)
  let const.replica_start = replica_first + (replica_second - replica_first)*load_first/(load_first - load_second)
  destroy all
  alterparam ret_start = $&ret_start
  alterparam replica_start = $&replica_start
  alterparam gate_start = $&gate_start
  reset
end

* Binary search from the msb with the detector alone, as the control logic does, in one transient that stops at
* the end of every step. The nominal run goes on past the search to bracket the code of zero tank phase and to
* move the clock off 800 MHz at code 16. The tank phase is the phase of the far end's fundamental against that of
* the driver's output current, so its zero is resonance whatever the replica does.
let tank = vector(32)*0 + 1000
let steps = length(step_cycles)
let stops = step_cycles*period
let index = 1
while index < steps
  let stops[index] = stops[index - 1] + step_cycles[index]*period
  let index = index + 1
end
let stop_time = stops[steps - 1]
let stop_count = steps - 1
let search_step = 25e-12
* A stop on equal time can miss at the fine step, so each stop is on the first point past its time and is deleted
* once it has fired.
let index = 0
while index < stop_count
  let when = stops[index]
  stop when time > $&when
  let index = index + 1
end

let code = 16
let weight = 16
let settled = 0
let stage = 0
let step = 0
let end_time = stops[0]
let phase_16 = 0
let phase_off = 0
let frequency_off = 0
let zero_code = -1
let refine = 0
let refine_steps = 12
let done = 0
let angle = 0
tran $&search_step $&stop_time 0 $&search_step
while done = 0
  if step > 0
    delete $&step
    resume
  end
  let const.end_time = stops[step]
  let const.from_time = end_time - decision_cycles*period

  * fundamental of the far end against that of the driver current over the decision cycles
  let omega = 2*pi/const.period
  let far_cos = v(line_end)*cos(omega*time)
  let far_sin = v(line_end)*sin(omega*time)
  let drive_cos = i(vprobe)*cos(omega*time)
  let drive_sin = i(vprobe)*sin(omega*time)
  meas tran far_re integ far_cos from=$&from_time to=$&end_time
  meas tran far_im integ far_sin from=$&from_time to=$&end_time
  meas tran drive_re integ drive_cos from=$&from_time to=$&end_time
  meas tran drive_im integ drive_sin from=$&from_time to=$&end_time
  let turn = ph(far_re - j(far_im)) - ph(drive_re - j(drive_im))
  if turn > pi
    let turn = turn - 2*pi
  end
  if turn < -pi
    let turn = turn + 2*pi
  end
  let const.angle = turn*180/pi
  unlet far_cos far_sin drive_cos drive_sin

  if stage = 0
    meas tran early_level avg v(det_early) from=$&from_time to=$&end_time
    echo search code $&code tank phase $&angle deg det_early mean $&early_level V
    let const.tank[const.code] = angle
    if code = 16
      let const.phase_16 = angle
    end
    if early_level > supply/2
      let const.settled = code
    end
    let const.weight = floor(weight/2)
    let const.code = settled + weight
    if weight = 0
      if nominal = 1
        let const.stage = 1
      else
        let const.done = 1
      end
    end
  else
    if stage = 1
      echo zero search code $&code tank phase $&angle deg
      let const.tank[const.code] = angle
    end
    if stage = 2
      echo clock at $&frequency_off MHz code 16 tank phase $&angle deg
      let const.phase_off = angle
      let const.done = 1
    end
  end

  * pick the next code for the zero: the nearest measured codes on each side of it
  if stage = 1
    let low = -1
    let high = 32
    let index = 0
    while index < 32
      if tank[index] < 999
        if tank[index] > 0
          let low = index
        end
        if tank[index] <= 0
          if index < high
            let high = index
          end
        end
      end
      let index = index + 1
    end
    * a pair of neighbours inside the bank, or the zero lies beyond one of its ends
    let bracket = 0
    if high = low + 1
      let bracket = 1
    end
    if low < 0
      let bracket = 0
    end
    if high > 31
      let bracket = 0
    end
    if bracket = 1
      let const.zero_code = low + tank[low]/(tank[low] - tank[high])
      let const.stage = 2
    else
      * A walk from one side moves one code a step for three steps and then doubles its stride, stopping at the
      * end of the bank, so a zero that lies far from the detector's code is still bracketed.
      let stride = 1
      if refine > 2
        let stride = 2^(refine - 2)
      end
      if low < 0
        let const.code = high - stride
        if high > 0
          if code < 0
            let const.code = 0
          end
        end
      end
      if high > 31
        let const.code = low + stride
        if low < 31
          if code > 31
            let const.code = 31
          end
        end
      end
      if low >= 0
        if high <= 31
          let guess = low + (high - low)*tank[low]/(tank[low] - tank[high])
          let const.code = floor(guess)
          if tank[const.code] < 999
            let const.code = code + 1
          end
        end
      end
      if code < 0
        echo taps: the tank phase keeps its sign from code 0 up and the zero lies below the bank
        let const.stage = 2
      end
      if code > 31
        echo taps: the tank phase keeps its sign up to code 31 and the zero lies above the bank
        let const.stage = 2
      end
      let const.refine = refine + 1
      if refine > refine_steps
        echo taps: the zero search found no change of sign in $&refine_steps steps
        let const.stage = 2
      end
    end
    if stage = 2
      let const.code = 16
      let const.frequency_off = 770
      if phase_16 > 0
        let const.frequency_off = 830
      end
      let const.period = 1e-6/frequency_off
      let width = period/2 - 150e-12
      alter @vringp[pulse] = [ 0 1.0 $&end_time 150p 150p $&width $&period ]
      alter @vringn[pulse] = [ 1.0 0 $&end_time 150p 150p $&width $&period ]
    end
  end

  let bit = 0
  while bit < 5
    let level = supply*(floor(code/2^bit) - 2*floor(code/2^(bit + 1)))
    alter vtrim$&bit dc = $&level
    let bit = bit + 1
  end
  let const.step = step + 1
  if step >= steps
    let const.done = 1
  end
end
* Duty, skew and power at the settled code, in a run of their own at the fine step, because at 25 ps single tap
* edges move by up to 1 ps. The window starts 10 ns in, once the line has rung up. A sample starts from the
* starting points above, the nominal run from the ones that its two short runs measured.
destroy all
delete all
let period = 1.25e-9
alter @vringp[pulse] = [ 0 1.0 0 150p 150p 475p 1.25n ]
alter @vringn[pulse] = [ 1.0 0 0 150p 150p 475p 1.25n ]
let code = settled
let bit = 0
while bit < 5
  let level = supply*(floor(code/2^bit) - 2*floor(code/2^(bit + 1)))
  alter vtrim$&bit dc = $&level
  let bit = bit + 1
end
* ngspice's own counts, which do not depend on the machine's load
echo counts from the search
rusage totiter tranpoints rejected
let const.window_start = settle_cycles*period
let const.window_stop = (settle_cycles + window_cycles)*period
tran 10p $&window_stop $&window_start 10p
meas tran driver_current avg i(vdriver) from=$&window_start to=$&window_stop
meas tran array_current avg i(varray) from=$&window_start to=$&window_stop
meas tran detector_current avg i(vdetector) from=$&window_start to=$&window_stop
wrdata taps.txt v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(far)
let const.power_driver_mw = 1000*supply*driver_current
let const.power_array_mw = 1000*supply*array_current
let const.power_detector_mw = 1000*supply*detector_current
echo counts to the end of the window
rusage totiter tranpoints rejected
destroy all

* Wake-up at code 16, which the sequencer holds through ring-up, from the operating point with the line off. At
* 50 ps a step the fast corner rejected a fifth of its points and took 7.3 iterations a point, and 25 ps a step took
* a fifth fewer iterations in all, so the run takes 50 steps a cycle like the others.
* The gates end on a slow tail of the coil return, one exponential for every line receiver, whose mean falls by a
* ratio of 0.6 from one 80 ns window to the next at tt and 0.76 at slow. A run that ends at 1.2 us leaves 1 mV of
* that tail at slow, which is 30 ns of wake-up time, so each gate's settled level is extrapolated from three windows
* with one ratio fitted over the line receivers. From 480 ns the fit is repeated every 40 ns, and the run stops once
* it agrees with the fit 40 ns earlier within 0.05 mV on every line receiver, or at 1.2 us. At cold the ratio falls
* from 0.63 to 0.38 between 760 ns and 1.2 us, and an agreement of 0.1 mV stopped it at 763 ns with the wake-up time
* 8.7 ns late. The replica's gate wanders by about 0.3 mV from fit to fit at tt, so it takes the line's ratio but is
* left out of the agreement.
if nominal = 1
  let code = 16
  let bit = 0
  while bit < 5
    let level = supply*(floor(code/2^bit) - 2*floor(code/2^(bit + 1)))
    alter vtrim$&bit dc = $&level
    let bit = bit + 1
  end
  alter @venable[pulse] = [ 0 0 0 100p 100p 1 2 ]
  op
  let const.off_ret = v(coil_ret)
  let const.off_replica = v(replica)
  let const.off_gate = v(xdetector.rxrep_gate)
  destroy all
  alterparam ret_start = $&off_ret
  alterparam replica_start = $&off_replica
  alterparam gate_start = $&off_gate
  alterparam ring_shaped = 1
  reset
  let bit = 0
  while bit < 5
    let level = supply*(floor(code/2^bit) - 2*floor(code/2^(bit + 1)))
    alter vtrim$&bit dc = $&level
    let bit = bit + 1
  end
  alter @vringp[pulse] = [ 0 0 0 1 1 1 10 ]
  alter @vringn[pulse] = [ 0 0 0 1 1 1 10 ]
  let const.wake_on = 2.5e-9
  let const.wake_stop = wake_on + 1200e-9
  let const.wake_check = wake_on + 480e-9
  alter @venable[pulse] = [ 0 $&supply $&wake_on 100p 100p 1 2 ]
  delete all
  stop when time > $&wake_check
  tran $&wake_sample $&wake_stop 0 $&wake_sample

  * Fits of the tail at each check. The window means come from the gates linearized on the run's own 25 ps grid,
  * because a meas window ends on the first time point past its bound, which moved a mean by 0.07 mV at tt.
  let wake_done = 0
  while wake_done = 0
    let now = time[length(time) - 1]
    set run_plot = $curplot
    linearize v(xtaps.rx0_gate) v(xtaps.rx1_gate) v(xtaps.rx2_gate) v(xtaps.rx3_gate) v(xtaps.rx4_gate) v(xtaps.rx5_gate) v(xtaps.rx6_gate) v(xtaps.rx7_gate) v(xtaps.rx8_gate) v(xtaps.rx9_gate) v(xtaps.rx10_gate) v(xtaps.rx11_gate) v(xtaps.rx12_gate) v(xtaps.rx13_gate) v(xtaps.rx14_gate) v(xtaps.rx15_gate) v(xtaps.rxfar_gate) v(xdetector.rxrep_gate)
    set fit_plot = $curplot
    let fit = 0
    while fit < 2
      let fit_end = floor((wake_check - fit*wake_shift)/wake_sample + 0.5)
      let one = fit_end - 3*wake_samples
      let two = fit_end - 2*wake_samples
      let three = fit_end - wake_samples
      let gate_index = 0
      foreach gate xtaps.rx0_gate xtaps.rx1_gate xtaps.rx2_gate xtaps.rx3_gate xtaps.rx4_gate xtaps.rx5_gate xtaps.rx6_gate xtaps.rx7_gate xtaps.rx8_gate xtaps.rx9_gate xtaps.rx10_gate xtaps.rx11_gate xtaps.rx12_gate xtaps.rx13_gate xtaps.rx14_gate xtaps.rx15_gate xtaps.rxfar_gate xdetector.rxrep_gate
        let wave = v($gate)
        let mean_one = mean(wave[one, two - 1])
        let mean_two = mean(wave[two, three - 1])
        let mean_three = mean(wave[three, fit_end - 1])
        let const.step_one[gate_index] = mean_two - mean_one
        let const.step_two[gate_index] = mean_three - mean_two
        let const.last_level[gate_index] = mean_three
        let gate_index = gate_index + 1
      end

      * one ratio over the line receivers, none where their steps are under a microvolt
      let line_one = const.step_one[0,16]
      let line_two = const.step_two[0,16]
      let power = mean(line_one*line_one)
      let ratio = 0
      if power > 1e-12
        let ratio = mean(line_one*line_two)/power
      end
      if ratio < 0
        let ratio = 0
      end
      let fitted = const.last_level
      if ratio < wake_ratio_limit
        let fitted = const.last_level + const.step_two*ratio/(1 - ratio)
      end
      if fit = 0
        let const.ratio_now = ratio
        let const.settled_now = fitted
      else
        let const.settled_before = fitted
      end
      let fit = fit + 1
    end
    setplot $run_plot
    destroy $fit_plot

    let agreement = vecmax(abs(const.settled_now[0,16] - const.settled_before[0,16]))
    let agreement_mv = 1000*agreement
    echo wake check at $&now s: tail ratio $&ratio_now a window and fits 40 ns apart agree within $&agreement_mv mV
    let wake_done = 0
    if ratio_now < wake_ratio_limit
      if agreement < wake_agreement
        let wake_done = 1
      end
    end
    if now > wake_stop - 1e-12
      let wake_done = 1
    end
    if wake_done = 0
      let const.wake_check = wake_check + wake_shift
      delete all
      stop when time > $&wake_check
      resume
    end
  end
  echo counts of the wake-up run
  rusage totiter tranpoints rejected
  delete all
  wrdata wake.txt v(line_en) v(xtaps.rx0_gate) v(xtaps.rx1_gate) v(xtaps.rx2_gate) v(xtaps.rx3_gate) v(xtaps.rx4_gate) v(xtaps.rx5_gate) v(xtaps.rx6_gate) v(xtaps.rx7_gate) v(xtaps.rx8_gate) v(xtaps.rx9_gate) v(xtaps.rx10_gate) v(xtaps.rx11_gate) v(xtaps.rx12_gate) v(xtaps.rx13_gate) v(xtaps.rx14_gate) v(xtaps.rx15_gate) v(xtaps.rxfar_gate) v(xdetector.rxrep_gate)
  destroy all
  echo nominal > run_kind.txt
else
  echo sample > run_kind.txt
end

let trim_code = settled
print trim_code
if nominal = 1
  let margin = settled
  if 31 - settled < margin
    let margin = 31 - settled
  end
  let slope = (phase_off - phase_16)/(frequency_off - 800)
  let resonance_mhz = 800 - phase_16/slope
  let trim_margin_codes = margin
  print resonance_mhz trim_margin_codes power_driver_mw power_array_mw power_detector_mw
  if zero_code >= 0
    let zero_phase_code = zero_code
    let detector_offset_codes = abs(settled - zero_code)
    print zero_phase_code detector_offset_codes
  else
    echo taps: no zero-phase code and no detector offset
  end
end

* the deck's cpu time
rusage time
.endc
.end
