* charge pump and pfd, static phase offset at three control voltages
* corner: change the section to slow or fast
.lib charge_pump_corners.sp tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuit/charge_pump.sp
.include ../circuit/pfd.sp

* copy of the divider's output inverter
.subckt fb_driver in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
cw out vss 15f
.ends fb_driver

* pfd and pump, vctrl held by the caller, the pfd on the bench supply
.subckt loop_front ref_source fb_source vctrl vdd_pump vdd_bench
rref ref_source ref 50
xfb fb_source fb vdd_bench 0 fb_driver
xpfd ref fb up upb dn dnb vdd_bench 0 pfd
xpump upb dn vctrl 0 0 vdd_pump 0 charge_pump
.ends loop_front

Vbench vdd_bench 0 {vsup}
Vref ref_source 0 pulse(0 {vsup} 12n 200p 200p 9.8n 20n)
* feedback 40 ps early, on time and 40 ps late
Vfb1 fb_early 0 pulse({vsup} 0 {12n-40p} 100p 100p 9.9n 20n)
Vfb2 fb_zero 0 pulse({vsup} 0 12n 100p 100p 9.9n 20n)
Vfb3 fb_late 0 pulse({vsup} 0 {12n+40p} 100p 100p 9.9n 20n)

* vctrl 0.9 V
Vc1 vc1 0 0.9
Vdd1 vdd1 0 {vsup}
X1 ref_source fb_early vc1 vdd1 vdd_bench loop_front
Vc2 vc2 0 0.9
Vdd2 vdd2 0 {vsup}
X2 ref_source fb_zero vc2 vdd2 vdd_bench loop_front
Vc3 vc3 0 0.9
Vdd3 vdd3 0 {vsup}
X3 ref_source fb_late vc3 vdd3 vdd_bench loop_front

* vctrl 1.05 V
Vc4 vc4 0 1.05
Vdd4 vdd4 0 {vsup}
X4 ref_source fb_early vc4 vdd4 vdd_bench loop_front
Vc5 vc5 0 1.05
Vdd5 vdd5 0 {vsup}
X5 ref_source fb_zero vc5 vdd5 vdd_bench loop_front
Vc6 vc6 0 1.05
Vdd6 vdd6 0 {vsup}
X6 ref_source fb_late vc6 vdd6 vdd_bench loop_front

* vctrl 1.2 V
Vc7 vc7 0 1.2
Vdd7 vdd7 0 {vsup}
X7 ref_source fb_early vc7 vdd7 vdd_bench loop_front
Vc8 vc8 0 1.2
Vdd8 vdd8 0 {vsup}
X8 ref_source fb_zero vc8 vdd8 vdd_bench loop_front
Vc9 vc9 0 1.2
Vdd9 vdd9 0 {vsup}
X9 ref_source fb_late vc9 vdd9 vdd_bench loop_front

.control
set num_threads=1

* the fourth reference edge, at 72 ns, is measured, and its cycle integrated from 66 to 86 ns
tran 5p 90n
let half = v(vdd_bench)[0]/2
meas tran err1 trig v(x1.ref) val=$&half rise=4 targ v(x1.fb) val=$&half rise=4
meas tran q1 integ i(Vc1) from=66n to=86n
meas tran err2 trig v(x2.ref) val=$&half rise=4 targ v(x2.fb) val=$&half rise=4
meas tran q2 integ i(Vc2) from=66n to=86n
meas tran err3 trig v(x3.ref) val=$&half rise=4 targ v(x3.fb) val=$&half rise=4
meas tran q3 integ i(Vc3) from=66n to=86n
meas tran err4 trig v(x4.ref) val=$&half rise=4 targ v(x4.fb) val=$&half rise=4
meas tran q4 integ i(Vc4) from=66n to=86n
meas tran err5 trig v(x5.ref) val=$&half rise=4 targ v(x5.fb) val=$&half rise=4
meas tran q5 integ i(Vc5) from=66n to=86n
meas tran err6 trig v(x6.ref) val=$&half rise=4 targ v(x6.fb) val=$&half rise=4
meas tran q6 integ i(Vc6) from=66n to=86n
meas tran err7 trig v(x7.ref) val=$&half rise=4 targ v(x7.fb) val=$&half rise=4
meas tran q7 integ i(Vc7) from=66n to=86n
meas tran err8 trig v(x8.ref) val=$&half rise=4 targ v(x8.fb) val=$&half rise=4
meas tran q8 integ i(Vc8) from=66n to=86n
meas tran err9 trig v(x9.ref) val=$&half rise=4 targ v(x9.fb) val=$&half rise=4
meas tran q9 integ i(Vc9) from=66n to=86n
meas tran upb_low2 trig v(x2.upb) val=$&half fall=4 targ v(x2.upb) val=$&half rise=4
meas tran dn_high2 trig v(x2.dn) val=$&half rise=4 targ v(x2.dn) val=$&half fall=4
meas tran upb_low5 trig v(x5.upb) val=$&half fall=4 targ v(x5.upb) val=$&half rise=4
meas tran dn_high5 trig v(x5.dn) val=$&half rise=4 targ v(x5.dn) val=$&half fall=4
meas tran upb_low8 trig v(x8.upb) val=$&half fall=4 targ v(x8.upb) val=$&half rise=4
meas tran dn_high8 trig v(x8.dn) val=$&half rise=4 targ v(x8.dn) val=$&half fall=4
meas tran supply avg i(Vdd5) from=66n to=86n

* straight line through the three points of each control voltage, offset where its charge is zero
let x_mean = (err1+err2+err3)/3
let q_mean = (q1+q2+q3)/3
let slope = ((err1-x_mean)*(q1-q_mean)+(err2-x_mean)*(q2-q_mean)+(err3-x_mean)*(q3-q_mean))/((err1-x_mean)^2+(err2-x_mean)^2+(err3-x_mean)^2)
let offset_ps = (x_mean - q_mean/slope)*1e12
let gain_ua = slope*1e6
let bow_fc = (q2 - q_mean - slope*(err2-x_mean))*1e15
let pfd_skew_ps = (upb_low2 - dn_high2)*1e12
echo "VCTRL 0.9 offset_ps $&offset_ps gain_ua $&gain_ua bow_fc $&bow_fc pfd_upb_minus_dn_ps $&pfd_skew_ps"
let x_mean = (err4+err5+err6)/3
let q_mean = (q4+q5+q6)/3
let slope = ((err4-x_mean)*(q4-q_mean)+(err5-x_mean)*(q5-q_mean)+(err6-x_mean)*(q6-q_mean))/((err4-x_mean)^2+(err5-x_mean)^2+(err6-x_mean)^2)
let offset_ps = (x_mean - q_mean/slope)*1e12
let gain_ua = slope*1e6
let bow_fc = (q5 - q_mean - slope*(err5-x_mean))*1e15
let pfd_skew_ps = (upb_low5 - dn_high5)*1e12
echo "VCTRL 1.05 offset_ps $&offset_ps gain_ua $&gain_ua bow_fc $&bow_fc pfd_upb_minus_dn_ps $&pfd_skew_ps"
let x_mean = (err7+err8+err9)/3
let q_mean = (q7+q8+q9)/3
let slope = ((err7-x_mean)*(q7-q_mean)+(err8-x_mean)*(q8-q_mean)+(err9-x_mean)*(q9-q_mean))/((err7-x_mean)^2+(err8-x_mean)^2+(err9-x_mean)^2)
let offset_ps = (x_mean - q_mean/slope)*1e12
let gain_ua = slope*1e6
let bow_fc = (q8 - q_mean - slope*(err8-x_mean))*1e15
let pfd_skew_ps = (upb_low8 - dn_high8)*1e12
echo "VCTRL 1.2 offset_ps $&offset_ps gain_ua $&gain_ua bow_fc $&bow_fc pfd_upb_minus_dn_ps $&pfd_skew_ps"
let power_pulsing_uw = -supply*v(vdd_bench)[0]*1e6
print power_pulsing_uw
echo "CASE k vctrl_v error_ps charge_fc"
let e_ps = err1*1e12
let q_fc = q1*1e15
echo "CASE 1 0.9 $&e_ps $&q_fc"
let e_ps = err2*1e12
let q_fc = q2*1e15
echo "CASE 2 0.9 $&e_ps $&q_fc"
let e_ps = err3*1e12
let q_fc = q3*1e15
echo "CASE 3 0.9 $&e_ps $&q_fc"
let e_ps = err4*1e12
let q_fc = q4*1e15
echo "CASE 4 1.05 $&e_ps $&q_fc"
let e_ps = err5*1e12
let q_fc = q5*1e15
echo "CASE 5 1.05 $&e_ps $&q_fc"
let e_ps = err6*1e12
let q_fc = q6*1e15
echo "CASE 6 1.05 $&e_ps $&q_fc"
let e_ps = err7*1e12
let q_fc = q7*1e15
echo "CASE 7 1.2 $&e_ps $&q_fc"
let e_ps = err8*1e12
let q_fc = q8*1e15
echo "CASE 8 1.2 $&e_ps $&q_fc"
let e_ps = err9*1e12
let q_fc = q9*1e15
echo "CASE 9 1.2 $&e_ps $&q_fc"
.endc

.end
