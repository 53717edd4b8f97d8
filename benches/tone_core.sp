Notalo tone bench on the drawn core: 2.44 GHz at -40 dBm in high gain
.include cells/notalo_core.spice
.include cells/notalo.spice
.include cells/inductor_q10.spice
.include benches/harness.sp

.param gmode=1 gmode_after=1 t_gmode=1 trim=4 ramp=0 t_ramp=1n port2_ac=0
.param tone=2.44e9 emf=6.3246e-3
.option klu
* Newton's direct attempt fails on the RC extraction, and source stepping finds the operating point
* sooner than gmin stepping
.option noopiter
.option gminsteps=0

* -40 dBm available from 50 ohm is 6.32 mV of EMF
vport1 PORT1 0 dc 0 sin(0 {emf} {tone})

* 5 ns to settle and 24 periods at a 2 ps step gave the 40 ns run's gain within 0.001 dB. 8 periods at a
* 4 ps step gave the 2 ps run's gain within 0.004 dB at tt, in a quarter of its time
.tran 4p 8.3n
.control
set num_threads=1
save v(rfout)
run
linearize v(rfout)

* single-bin DFT over 8 whole periods
let period = 1/2.44e9
let window = 8*period
let emf = 6.3246e-3
let phase = 2*pi*2.44e9*time
let high = (time ge 5n) * (time lt (5n + window))
let high_re = mean(v(rfout)*cos(phase)*high)/mean(high)
let high_im = mean(v(rfout)*sin(phase)*high)/mean(high)
let gain_hg = 20*log10(4*sqrt(high_re^2 + high_im^2)/emf)
echo "gain_hg_db = $&gain_hg"
.endc
.end
