Notalo comparator bench: input-referred error over a sweep, current, and the detector's 0.5 dB step
.include cells/notalo_bias.spice
.include cells/notalo_detector.spice
.include cells/notalo_compare.spice

.param s21_db=18 level_dbm=-35 tone_on=1 tone=2.448e9
.param v0=1.12 vref=1.11 delta=0 lower=2m

* SUPPLIES, REFERENCE AND BIAS CELL
vdd VDD 0 dc {vdd}
vdc VDC 0 dc {vdd}
vddd VDDD 0 dc {vdd}
vmid MID 0 dc {vdd/2}
iref VDD IREF dc 100u
xbias IREF VB GATE CASG MID VDD VDD 0 notalo_bias

* DETECTOR
* RFOUT is driven directly with the level a tone at RFIN gives through the high-gain S21 into 50 ohm
.param vout_pk={sqrt(2*50*1e-3*10**(level_dbm/10))*10**(s21_db/20)}
bsrc SRC 0 v={2*tone_on*vout_pk*sin(2*pi*tone*time)}
rsrc SRC RFOUT 50
rload RFOUT 0 50
xdet RFOUT VDD IREF DET DREF VDD 0 notalo_detector

* COMPARATOR
* Eleven 62.5 ns slots as in the sweep, each latching at the middle of its second period. TAKE is high
* through the two settling slots and for the last half period of a slot whose level is taken. Code 0
* (slots 0 to 2) sits 1 mV under v0 and is taken, code 1 (slot 3) is v0 and is taken, codes 2 to 7 sit
* lower, and slot 10 offers v0 + delta, 420 ns after the last take.
vin CDET 0 pwl(0 {v0-1m} 187.5n {v0-1m} 188.5n {v0} 250n {v0} 251n {v0-lower} 625n {v0-lower} 626n {v0+delta})
vinref CDREF 0 dc {vref}
vlatch LATCH 0 pulse(0 {vdd} 46.875n 0.5n 0.5n 14.6n 62.5n)
vtake TAKE 0 pwl(0 {vdd} 125n {vdd} 125.5n 0 172n 0 172.5n {vdd} 187n {vdd} 187.5n 0 234.5n 0 235n {vdd} 249.5n {vdd} 250n 0)
xcmp CDET CDREF VDDD TAKE LATCH OUT IREF VDC 0 VDDD 0 notalo_compare

.control
set num_threads=1
save v(det) v(dref) v(out) v(xcmp.f) i(vdc) i(vddd)

* Vectors made before the first run live in the constant plot and outlast each reset
let lo = 0
let step_uv = 0
let v0_det = 0
let v0_ref = 0
let lower_bound = -2e-3
let upper_bound = 2e-3
let trials = 0
let trial_delta = 0

* DETECTOR STEP AT -35 DBM
alterparam level_dbm=-35.5
reset
tran 4p 180n 0 4p
meas tran det_lo avg v(det) from=170n to=178.17n
meas tran dref_lo avg v(dref) from=170n to=178.17n
let lo = det_lo - dref_lo
alterparam level_dbm=-35
reset
tran 4p 180n 0 4p
meas tran det_hi avg v(det) from=170n to=178.17n
meas tran dref_hi avg v(dref) from=170n to=178.17n
let step_uv = ((det_hi - dref_hi) - lo)*1e6
echo "det_step_uv = $&step_uv"

* INPUT-REFERRED ERROR
* Bisection on delta for the level at which the latch turns, at the detector's -35 dBm levels
let v0_det = det_hi
let v0_ref = dref_hi
alterparam tone_on=0
alterparam v0=$&v0_det
alterparam vref=$&v0_ref
while trials < 12
  let trial_delta = (lower_bound + upper_bound)/2
  alterparam delta=$&trial_delta
  reset
  tran 0.1n 700n 0 0.2n
  meas tran decision find v(out) at=686n
  if decision > 0.9
    let upper_bound = trial_delta
  else
    let lower_bound = trial_delta
  end
  let trials = trials + 1
end
let offset_uv = (lower_bound + upper_bound)/2*1e6
echo "comp_offset_uv = $&offset_uv"

* GAIN TO THE HOLD AND KT/C
* C_S 0.5 pF is sampled at the take, referred to DET by the gain to F
meas tran f_take avg v(xcmp.f) from=240n to=249n
meas tran f_lower avg v(xcmp.f) from=560n to=620n
let gain = (f_take - f_lower)/2e-3
echo "comp_gain = $&gain"
let ktc_uv = 3*sqrt(1.380649e-23*300.15/0.5e-12)/gain*1e6
echo "comp_ktc_uv = $&ktc_uv"
let error_uv = abs(offset_uv) + ktc_uv
echo "comp_error_uv = $&error_uv"
let margin = step_uv/error_uv
echo "comp_margin = $&margin"

* CURRENT WHILE CALIBRATING
meas tran i_analog avg i(vdc) from=125n to=687.5n
meas tran i_logic avg i(vddd) from=125n to=687.5n
let current_ua = abs(i_analog + i_logic)*1e6
echo "comp_current_ua = $&current_ua"
.endc
.end
