regulator design aid: following error, loop response, supply rejection, power and output noise

* corner: tt, slow, fast or cold, and the supply moved by supply_shift (0.05 V for the ripple's crest)
.lib regulator_corners.sp tt
.include ../circuit/regulator.sp

* KLU breaks .noise, so the whole deck uses the sparse solver.
.options sparse
.param load_length=54.5 supply_shift=0

vsupply vdd 0 dc {vsup+supply_shift} ac 0
vcontrol vctrl 0 dc 1.05 ac 1
xregulator vctrl vreg vdd 0 regulator
vload vreg load 0
xrload load 0 sky130_fd_pr__res_generic_po w=10 l={load_length}

* sheet probe, sizes the load at this corner
vprobe probe 0 1
xrprobe probe 0 sky130_fd_pr__res_generic_po w=10 l=54.5

.control
set num_threads=1

op
let probe_ohm = -1/i(vprobe)
set probe_ohm = "$&probe_ohm"

* following error and power
echo "# load_ma vctrl_v error_mv ota_mw pass_mw"
let worst_error = 0
set worst_error = 0
foreach load_ma 0.5 4
  foreach vin 0.8 0.9 1.05 1.2 1.3
    let length = 54.5*$vin/($load_ma*1e-3*$probe_ohm)
    alterparam load_length = $&length
    reset
    alter vcontrol dc = $vin
    op
    let error_mv = (v(vreg) - $vin)*1e3
    let ota_mw = (-i(vsupply) - i(vload))*v(vdd)*1e3
    let pass_mw = i(vload)*(v(vdd) - v(vreg))*1e3
    echo "$load_ma $vin $&error_mv $&ota_mw $&pass_mw"
    if abs(error_mv) > abs($worst_error)
      set worst_error = "$&error_mv"
    end
  end
end
echo "following_error_worst_mv = $worst_error"

* loop response and supply rejection at 0.5 and 4 mA
* The loop is closed by unity feedback, so its gain follows from the closed-loop response as h/(1 - h).
echo "# load_ma vctrl_v crossover_mhz margin_deg bandwidth_mhz peaking_db psrr_100khz_db psrr_1mhz_db"
foreach load_ma 0.5 4
  foreach vin 0.8 1.05 1.3
    let length = 54.5*$vin/($load_ma*1e-3*$probe_ohm)
    alterparam load_length = $&length
    reset
    alter vcontrol dc = $vin
    alter vcontrol ac = 1
    alter vsupply ac = 0
    ac dec 40 1e4 1e9
    let closed = v(vreg)
    let closed_db = db(closed)
    let loop = closed/(1 - closed)
    let loop_db = db(loop)
    let loop_phase = 180 + 180/pi*ph(loop)

    * A failed meas keeps the value of the last pass, so every figure starts out of range.
    let crossover = -1
    let margin = -1
    let bandwidth = -1
    meas ac crossover when loop_db=0
    meas ac margin find loop_phase at=crossover
    meas ac bandwidth when closed_db=-3 fall=last
    meas ac peaking max closed_db
    if crossover < 0 | margin < 0 | bandwidth < 0
      echo "regulator bench: the loop response at $load_ma mA and $vin V gave no crossover, margin or bandwidth"
    end
    let crossover_mhz = crossover/1e6
    let bandwidth_mhz = bandwidth/1e6
    set loop_line = "$&crossover_mhz $&margin $&bandwidth_mhz $&peaking"

    alter vcontrol ac = 0
    alter vsupply ac = 1
    ac dec 20 1e4 1e7
    let rejection_db = -db(v(vreg))
    let psrr_100khz = -1
    let psrr_1mhz = -1
    meas ac psrr_100khz find rejection_db at=1e5
    meas ac psrr_1mhz find rejection_db at=1e6
    if psrr_100khz < 0 | psrr_1mhz < 0
      echo "regulator bench: the supply rejection at $load_ma mA and $vin V could not be read"
    end
    echo "$load_ma $vin $loop_line $&psrr_100khz $&psrr_1mhz"
  end
end

* output noise at vctrl 1.05 V
* A linear grid of 0.1 MHz puts 1, 3, 10 and 25 MHz on points 0, 20, 90 and 240.
echo "# load_ma noise_1mhz noise_3mhz noise_10mhz noise_25mhz (nV/rtHz) integrated_1_25mhz_uv"
foreach load_ma 0.5 4
  let length = 54.5*1.05/($load_ma*1e-3*$probe_ohm)
  alterparam load_length = $&length
  reset
  alter vcontrol dc = 1.05
  alter vcontrol ac = 1
  alter vsupply ac = 0
  noise v(vreg) vcontrol lin 241 1e6 25e6
  let integrated_uv = onoise_total*1e6
  set integrated_uv = "$&integrated_uv"
  setplot previous
  let density = onoise_spectrum*1e9
  let at_1mhz = density[0]
  let at_3mhz = density[20]
  let at_10mhz = density[90]
  let at_25mhz = density[240]
  let grid_error = abs(frequency[20] - 3e6) + abs(frequency[90] - 1e7) + abs(frequency[240] - 2.5e7)
  if grid_error > 1
    echo "regulator bench: the noise grid missed its points by $&grid_error Hz"
  else
    echo "$load_ma $&at_1mhz $&at_3mhz $&at_10mhz $&at_25mhz $integrated_uv"
  end
end

quit
.endc

.end
