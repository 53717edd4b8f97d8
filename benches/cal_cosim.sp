Notalo calibration logic under d_cosim with the comparator's outputs from sources

.param vddd=1.8 period=31.25n t_reset=100n

* SUPPLY AND PINS
vddd VDDD 0 dc {vddd} pwl(0 0 20n {vddd})
vclock CAL_CLK 0 pulse(0 {vddd} {period/2} 100p 100p {period/2-100p} {period})
vreset RST_N 0 pwl(0 0 {t_reset} 0 {t_reset+100p} {vddd})
venable CAL_EN 0 dc {vddd}
vtrim0 TRIM0 0 dc 0
vtrim1 TRIM1 0 dc {vddd}
vtrim2 TRIM2 0 dc 0
vgmode GMODE 0 dc 0

* COMPARATOR FROM SOURCES
* The level rises until code 5 and falls after it, so the logic keeps code 5
vabove COMPARE_ABOVE 0 pwl(0 {vddd} 690n {vddd} 690.1n 0)
vthreshold THRESHOLD_ABOVE 0 dc {vddd}

* LOGIC
ainputs [CAL_CLK RST_N CAL_EN TRIM2 TRIM1 TRIM0 GMODE COMPARE_ABOVE THRESHOLD_ABOVE]
+ [d_clock d_reset d_enable d_trim2 d_trim1 d_trim0 d_gmode d_above d_threshold] to_logic
* One threshold: a bridge that passes through unknown makes 0 to x and x to 1 two rising edges
* for Icarus, and with steps shorter than the clock's edge the sweep then counts every period twice
.model to_logic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)

acal [d_clock d_reset d_enable d_trim2 d_trim1 d_trim0 d_gmode d_above d_threshold]
+ [d_bank2 d_bank1 d_bank0 d_gain d_detector d_zero d_hold d_done d_fail d_code2 d_code1 d_code0] cal
.model cal d_cosim simulation="ivlng" sim_args=["notalo_cal.vvp"]

aoutputs [d_bank2 d_bank1 d_bank0 d_gain d_detector d_zero d_hold d_done d_fail]
+ [BANK2 BANK1 BANK0 GAIN_HIGH DETECTOR_ON AUTO_ZERO HOLD CAL_DONE CAL_FAIL] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1.8 t_rise=200p t_fall=200p)

.control
set num_threads=1
save CAL_DONE CAL_FAIL DETECTOR_ON BANK2 BANK1 BANK0 RST_N
tran 25p 1u 0 25p
meas tran detector_on_ns when v(DETECTOR_ON)=0.9 rise=1
meas tran cal_done_ns when v(CAL_DONE)=0.9 rise=1
let sweep_ns = (cal_done_ns - detector_on_ns) * 1e9
print sweep_ns
meas tran bank2 find v(BANK2) at=950n
meas tran bank1 find v(BANK1) at=950n
meas tran bank0 find v(BANK0) at=950n
meas tran cal_fail find v(CAL_FAIL) at=950n
quit
.endc
.end
