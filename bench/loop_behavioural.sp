* behavioural loop for sizing the pump current and the filter (design aid, judges no row)
.param kvco=2e9 icp=10u f0=800e6 vlock=1.05
.param rz=10.1k c1=30p c2=1.8p
.param fref=50e6 step=1n

* reference and its phase step, the feedback edge falling at 5 ns
vref ref 0 pulse(0 1 {5n-step} 50p 50p {0.5/fref} {1/fref})

* vco and divider as one phase integrator, frequency about f0 at vlock
cphase phase 0 1
gphase 0 phase cur='6.2832*(f0 + kvco*(v(vreg)-vlock))/16'
bfb fb 0 v=0.5+0.5*tanh(20*sin(v(phase)))

* regulator as a single 25 MHz pole
gregulator 0 vreg cur='(v(vctrl)-v(vreg))/1k'
cregulator vreg 0 {1/(6.2832*25e6*1k)}
rregulator vreg 0 1e12

* phase-frequency detector with a 250 ps reset
aref [ref fb] [dref dfb] adc
.model adc adc_bridge(in_low=0.45 in_high=0.55 rise_delay=1e-12 fall_delay=1e-12)
aup one dref null reset up nup dff
adn one dfb null reset dn ndn dff
.model dff d_dff(clk_delay=50e-12 set_delay=50e-12 reset_delay=50e-12 rise_delay=1e-12 fall_delay=1e-12)
aone one pullup
.model pullup d_pullup
aand [up dn] reset and
.model and d_and(rise_delay=250e-12 fall_delay=50e-12)
aout [up dn] [vup vdn] dac
.model dac dac_bridge(out_low=0 out_high=1 t_rise=20e-12 t_fall=20e-12)

* pump and filter
gpump 0 vctrl cur='icp*(v(vup)-v(vdn))'
r1 vctrl zero {rz}
cc1 zero 0 {c1}
cc2 vctrl 0 {c2}

* the phase node grows to hundreds of volts, so reltol must be tight to keep its edges within a picosecond
.options reltol=1e-8 vntol=1e-9
.ic v(vctrl)=1.05 v(zero)=1.05 v(vreg)=1.05 v(phase)=-1.5708
.control
set num_threads=1
set wr_singlescale
let gains = vector(3)
let gains[0] = 1.2e9
let gains[1] = 2e9
let gains[2] = 3e9
let index = 0
while index < 3
  let gain = gains[index]
  alterparam kvco = $&gain
  reset
  tran 10p 3u 0 20p
  wrdata behavioural_{$&index}.txt v(ref) v(fb) v(vctrl)
  let index = index + 1
end
.endc
.end
