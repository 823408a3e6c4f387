ring tuning: regulator, ring, buffer and divider load over every band and the control range

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuit/regulator.sp
.include ../circuit/ring.sp
.include ../circuit/cml2cmos.sp
.include ../circuit/divider.sp

.param vdd=1.8
.csparam vsupply_level={vdd}

vsupply vdd 0 {vdd}
vcontrol vctrl 0 1.05
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0

xregulator vctrl vreg vdd 0 regulator
* zero-volt source so that the ring current can be read apart from the regulator
vringsupply vreg vreg_ring 0
xring vreg_ring band0 band1 band2 outp outn vdd 0 ring
xbuffer outp outn clk vdd 0 cml2cmos
xdivider clk fb_clk vdd 0 divider
cwclk clk 0 15f $ clock route to the divider and the other clock loads
cwfb fb_clk 0 20f $ pfd and logic clock pins

* Hold the first stage in one state during the operating point, so the ring
* starts from a definite state instead of its metastable midpoint.
.ic v(xring.stage1p)=0 v(xring.stage1n)=1

.options method=trap

.control
set num_threads=1

let vsup = vsupply_level
let mid = 0.5*vsup
let cycles = 8
let settle_cycles = 20
let settle_min = 20n
let steps_per_cycle = 51
let min_steps = 50
let previous_band = vector(6)*0

echo "# band vctrl_v freq_mhz" > tuning.txt
echo "# band vctrl_v freq_mhz ring_current_ma" > supply.txt

define rise(a, b, level) (a lt level) & (b ge level)
define when(t0, dt, a, b, level) t0 + dt*(level - a)/(b - a + (b eq a))
define first(flags, n, index) sortorder((1 - flags)*n + index)
define count(flags) nint(mean(flags)*length(flags))

foreach band 0 1 2 3 4 5 6 7
  let code = $band
  let level0 = vsup*(code % 2)
  let level1 = vsup*(floor(code/2) % 2)
  let level2 = vsup*(floor(code/4) % 2)
  alter vband0 dc = $&level0
  alter vband1 dc = $&level1
  alter vband2 dc = $&level2

* Guesses set the step and the run length. Band 0 starts from a wide guess and
* then from the point below. The other bands start from the band below at the
* same vctrl.
  set guess_high = 0.6e9
  set guess_low = 0.2e9
  set point = 0

  foreach vctrl 0.8 0.9 1.0 1.1 1.2 1.3
    if code > 0
      let guess_high = 1.18*previous_band[$point]
      let guess_low = previous_band[$point]
      set guess_high = "$&guess_high"
      set guess_low = "$&guess_low"
    end
    alter vcontrol dc = $vctrl
* The regulator recovers from the start-up load step with a tail of some tens of
* nanoseconds, so the discarded start is counted in cycles but never made shorter
* than settle_min.
    let settle = settle_cycles/$guess_low
    if settle < settle_min
      let settle = settle_min
    end
    set settle = "$&settle"
    let tmax = 1/(steps_per_cycle*$guess_high)
    let tstop = $settle + (cycles + 1.5)/$guess_low
    set tmax = "$&tmax"
    set tstop = "$&tstop"
    set found = 0
    set attempt = 0

* rerun with a finer step or a longer run until the window holds enough of both
    while $attempt < 4
      let attempt = $attempt + 1
      set attempt = "$&attempt"
      tran $tmax $tstop $settle $tmax

      let n = length(time)
      let index = vector(n - 1)
      let t0 = time[0,n-2]
      let dt = time[1,n-1] - t0
      let a = v(clk)[0,n-2]
      let b = v(clk)[1,n-1]
      let up = rise(a, b, mid)
      let ups = count(up)
      if ups > cycles
        let order = first(up, n, index)
        let crossing = when(t0, dt, a, b, mid)
        let t_first = crossing[order[0]]
        let t_last = crossing[order[cycles]]
        let steps = order[cycles] - order[0]
        let freq_mhz = cycles/(t_last - t_first)/1e6
        let current_ma = 1e3*mean(i(vringsupply))
        if steps ge min_steps*cycles
          set found = 1
          set freq_mhz = "$&freq_mhz"
          set current_ma = "$&current_ma"
          set attempt = 4
        else
          let tmax = (t_last - t_first)/(cycles*steps_per_cycle)
          set tmax = "$&tmax"
        end
      else
        let tstop = $settle + 2*($tstop - $settle)
        set tstop = "$&tstop"
      end
      destroy all
    end

    if $found = 1
      echo "$band $vctrl $freq_mhz" >> tuning.txt
      echo "$band $vctrl $freq_mhz $current_ma" >> supply.txt
      let previous_band[$point] = 1e6*$freq_mhz
      let guess_high = 1.5e6*$freq_mhz
      let guess_low = 1e6*$freq_mhz
      set guess_high = "$&guess_high"
      set guess_low = "$&guess_low"
    else
      echo "ring bench: band $band at vctrl $vctrl gave no clock"
    end
    let point = $point + 1
    set point = "$&point"
  end
end

quit
.endc

.end
