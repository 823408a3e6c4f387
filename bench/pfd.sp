pfd transfer and reset pulse
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuit/pfd.sp

.option noinit
.param vdd=1.8
.param shift=0
.param equal_swing=1
vdd vdd 0 {vdd}
vdd_bench vdd_bench 0 {vdd}

* reference, 50 ohm source with 200 ps edges
vref ref_source 0 pulse(0 {vdd} 12n 200p 200p 9.8n 20n)
rref ref_source ref 50

* feedback from a copy of the divider output inverter, late by shift ns
vfb fb_drive 0 pulse({vdd} 0 {12n+shift*1n} 100p 100p 9.9n 20n)
xfb_drive_p fb fb_drive vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58
xfb_drive_n fb fb_drive 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
cfb_route fb 0 15f

xpfd ref fb up upb dn dnb vdd 0 pfd

* pump switch copies, a pmos pair on up and upb, an nmos pair on dn and dnb, with route
* the bench parts sit on their own supply, so vdd carries the pfd alone
xload_up vdd_bench up vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_upb vdd_bench upb vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_dn 0 dn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_dnb 0 dnb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cup_route up 0 3f
cupb_route upb 0 3f
cdn_route dn 0 3f
cdnb_route dnb 0 3f

* second pfd with both inputs on one 50 ohm source, for the width match at exactly equal edges
* it is clocked in the first run only, to keep the sweep short
vequal equal_source 0 pulse(0 {vdd*equal_swing} 12n 200p 200p 9.8n 20n)
requal equal_source equal 50
xpfd_equal equal equal eq_up eq_upb eq_dn eq_dnb vdd_bench 0 pfd
xload_eq_up vdd_bench eq_up vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_eq_upb vdd_bench eq_upb vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_eq_dn 0 eq_dn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_eq_dnb 0 eq_dnb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
ceq_up_route eq_up 0 3f
ceq_upb_route eq_upb 0 3f
ceq_dn_route eq_dn 0 3f
ceq_dnb_route eq_dnb 0 3f

.control
set num_threads=1

* equal edges and reset pulse at zero shift
tran 2p 44n
let half = v(vdd)[0] / 2
meas tran eq_up trig v(eq_up) val=$&half rise=2 targ v(eq_up) val=$&half fall=2
meas tran eq_upb trig v(eq_upb) val=$&half fall=2 targ v(eq_upb) val=$&half rise=2
meas tran eq_dn trig v(eq_dn) val=$&half rise=2 targ v(eq_dn) val=$&half fall=2
meas tran eq_dnb trig v(eq_dnb) val=$&half fall=2 targ v(eq_dnb) val=$&half rise=2
meas tran eq_reset trig v(xpfd_equal.reset_b) val=$&half fall=2 targ v(xpfd_equal.reset_b) val=$&half rise=2
meas tran supply avg i(vdd) from=22n to=42n
let dn_ps = eq_dn * 1e12
let reset_ps = eq_reset * 1e12
let up_dn_ps = (eq_up - eq_dn) * 1e12
let upb_dn_ps = (eq_upb - eq_dn) * 1e12
let dnb_up_ps = (eq_dnb - eq_up) * 1e12
let power = -supply * v(vdd)[0]
echo "equal edges: dn high $&dn_ps ps, reset_b low $&reset_ps ps"
echo "equal edges: up - dn $&up_dn_ps ps, upb low - dn high $&upb_dn_ps ps, dnb low - up high $&dnb_up_ps ps"
echo "power at zero shift $&power W"
destroy all

* transfer on the second reference cycle, from just before the earlier edge
* error is taken at the pfd pins and is positive when ref leads. Every point ends with
* destroy all, so a failed measure cannot print the previous point's value.
alterparam equal_swing = 0
echo "shift_ns  error_ps  upb_low_ps  dn_high_ps  net_ps"
foreach step -10 -5 -2 -0.5 -0.1 -0.02 0 0.02 0.1 0.5 2 5 10
  alterparam shift = $step
  reset
  tran 2p 44n
  let half = v(vdd)[0] / 2
  if $step < 0
    let start = 31n + $step * 1n
  else
    let start = 31n
  end
  meas tran error trig v(ref) val=$&half rise=1 td=$&start targ v(fb) val=$&half rise=1 td=$&start
  meas tran width_upb trig v(upb) val=$&half fall=1 td=$&start targ v(upb) val=$&half rise=1 td=$&start
  meas tran width_dn trig v(dn) val=$&half rise=1 td=$&start targ v(dn) val=$&half fall=1 td=$&start
  let error_ps = error * 1e12
  let upb_ps = width_upb * 1e12
  let dn_ps = width_dn * 1e12
  let net_ps = upb_ps - dn_ps
  echo "$step $&error_ps $&upb_ps $&dn_ps $&net_ps"
  destroy all
end
.endc

.end
