array: tap array alone, trim code of zero tank phase at 800 MHz

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include circuit/tap_array.sp

vdd vdd 0 {vdd}

* the final driver stage's 500 ohm on-resistance and edges
vclock clock 0 pulse(0 {vdd} 0 120p 120p 505p 1.25n)
xsource clock drive 0 sky130_fd_pr__res_high_po_2p85 l=3.2 $ 508 ohm at tt
vprobe drive line 0

xtaps line tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 far line_end
+ trim0 trim1 trim2 trim3 trim4 coil_ret vdd vdd 0 tap_array

* coil, the pi model of circuit/coil.sp
lcoil line_end coil_series 10n
rcoil coil_series coil_ret sky130_fd_pr__res_generic_m5 w=10 l=1830
cporta line_end 0 0.2p
cportb coil_ret 0 0.2p

vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0

* sampler clock buffers with 30 ff of clock pins, and the detector's two gates on the far receiver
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
xarbiter far arbiter_b 0 0 vdd vdd arbiter_q sky130_fd_sc_hd__nand2_1
xfarload far 0 0 vdd vdd far_load sky130_fd_sc_hd__inv_1
varbiter arbiter_b 0 {vdd}

* the coil return starts at its divider's mid rail, 80 to 300 ns away by its own time constant
.ic v(coil_ret)={vdd/2}
.options klu
.csparam supply = {vdd}

.control
set num_threads=1

* Each code runs 10 cycles, over four time constants of the loaded tank (2Q/omega, 1.3 to 1.7 ns at the measured Q
* of 3.2 to 4.3), and its phase is taken over the last three. The phase falls with the code through resonance, so a
* binary search finds the pair of codes around its zero, and the zero is placed between them by the two phases.
let period = 1.25e-9
let stop_time = 10*period
let from_time = 7*period
let omega = 2*pi/period
let tank = vector(32)*0 + 1000
let angle = 0
let code = 16
let weight = 8
let low = -1
let high = 32
let done = 0

while done = 0
  let bit = 0
  while bit < 5
    let level = 0
    if floor(code/(2^bit)) - 2*floor(code/(2^(bit + 1))) = 1
      let level = supply
    end
    alter vtrim$&bit dc = $&level
    let bit = bit + 1
  end
  tran 10p $&stop_time 0 10p

  * fundamental of the far end against that of the drive current
  let far_cos = v(line_end)*cos(omega*time)
  let far_sin = v(line_end)*sin(omega*time)
  let drive_cos = i(vprobe)*cos(omega*time)
  let drive_sin = i(vprobe)*sin(omega*time)
  meas tran far_re integ far_cos from=$&from_time to=$&stop_time
  meas tran far_im integ far_sin from=$&from_time to=$&stop_time
  meas tran drive_re integ drive_cos from=$&from_time to=$&stop_time
  meas tran drive_im integ drive_sin from=$&from_time to=$&stop_time
  let turn = ph(far_re - j(far_im)) - ph(drive_re - j(drive_im))
  if turn > pi
    let turn = turn - 2*pi
  end
  if turn < -pi
    let turn = turn + 2*pi
  end
  let const.angle = turn*180/pi
  destroy all
  let tank[code] = angle
  echo array: code $&code tank phase $&angle deg

  if angle > 0
    let low = code
  else
    let high = code
  end
  if high = low + 1
    let done = 1
  else
    if weight >= 1
      if angle > 0
        let code = code + weight
      else
        let code = code - weight
      end
      let weight = floor(weight/2)
    else
      let done = 1
      if low < 0
        if tank[0] > 999
          let code = 0
          let done = 0
        end
      end
      if high > 31
        if tank[31] > 999
          let code = 31
          let done = 0
        end
      end
    end
  end
end

if low < 0
  echo array: the tank phase is negative at code 0, so its zero lies below the bank
  quit 1
end
if high > 31
  echo array: the tank phase is positive at code 31, so its zero lies above the bank
  quit 1
end
if high <> low + 1
  echo array: the search ended without a pair of neighbouring codes around the zero
  quit 1
end
let zero_phase_code = low + tank[low]/(tank[low] - tank[high])
let trim_margin_codes = zero_phase_code
if 31 - zero_phase_code < trim_margin_codes
  let trim_margin_codes = 31 - zero_phase_code
end
print zero_phase_code trim_margin_codes

* the deck's cpu time
rusage time
quit 0
.endc

.end
