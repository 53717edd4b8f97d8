Notalo detector bench: DET - DREF against tone level, settling, load on RFOUT and off current
.include cells/notalo_bias.spice
.include cells/notalo_detector.spice

.param s21_db=18 level_dbm=-35 step_dbm=0 t_step=100n tone=2.448e9 en=1

* SUPPLY, REFERENCE AND BIAS CELL
vdd VDD 0 dc {vdd}
vddet VDET 0 dc {vdd}
vmid MID 0 dc {vdd/2}
iref VDD IREF dc 100u
xbias IREF VB GATE CASG MID VDD VDD 0 notalo_bias
ven EN 0 dc {en*vdd}

* RFOUT DRIVEN DIRECTLY
* The LNA's output stands as a 50 ohm source loaded by the 50 ohm port. The incident wave at RFIN is
* raised by the high-gain S21, so RFOUT carries the level the tone at RFIN would give, stepped by
* step_dbm at t_step.
.param vin_pk={sqrt(2*50*1e-3*10**(level_dbm/10))}
.param vout_pk={vin_pk*10**(s21_db/20)}
.param vout_step={vout_pk*10**(step_dbm/20)}
bsrc SRC 0 v={2*sin(2*pi*tone*time)*(time < t_step ? vout_pk : vout_step)}
rsrc SRC RFOUT 50
rload RFOUT 0 50
vsense RFOUT RFDET dc 0 ac 1
xdet RFDET EN IREF DET DREF VDET 0 notalo_detector

.control
set num_threads=1
save v(det) v(dref)
let step_uv = 0
let below = 0

* LEVELS
* DET - DREF is averaged over 20 periods of the tone after 150 ns
foreach level -50 -45 -40 -35.5 -35 -30 -25
  alterparam level_dbm=$level
  reset
  tran 4p 180n 0 4p
  meas tran det_avg avg v(det) from=170n to=178.17n
  meas tran dref_avg avg v(dref) from=170n to=178.17n
  let diff_mv = (det_avg - dref_avg)*1e3
  echo "level $level dBm at RFIN: DET - DREF $&diff_mv mV"
  if $level = -35
    let step_uv = (diff_mv - below)*1e3
    echo "det_35dbm_mv = $&diff_mv"
  end
  if $level = -50
    echo "det_50dbm_mv = $&diff_mv"
  end
  if $level = -25
    echo "det_25dbm_mv = $&diff_mv"
  end
  let below = diff_mv
end
echo "det_step_uv = $&step_uv"
meas tran on_a avg i(vddet) from=170n to=178.17n
let on_ua = -on_a*1e6
echo "det_on_ua = $&on_ua"

* SETTLING
* A code change moves S21 by up to a few dB. The level steps from -38 to -35 dBm at 100 ns, and the
* settling time is when DET - DREF, averaged over each period of the tone, last leaves a tenth of the
* 0.5 dB step around its value at 250 ns.
alterparam level_dbm=-38
alterparam step_dbm=3
reset
tran 4p 260n 0 4p
let period = 1/2.448e9
meas tran det_end avg v(det) from=240n to=250n
meas tran dref_end avg v(dref) from=240n to=250n
let final = det_end - dref_end
let tolerance = step_uv*1e-7
let settle = 0
let k = 0
while k < 150
  let t0 = 100e-9 + k*1e-9
  let t1 = t0 + period
  meas tran d_k avg v(det) from=$&t0 to=$&t1
  meas tran r_k avg v(dref) from=$&t0 to=$&t1
  if abs(d_k - r_k - final) > tolerance
    let settle = (k + 1)*1e-9
  end
  let k = k + 1
end
let settle_ns = settle*1e9
echo "det_settle_ns = $&settle_ns"

* LOAD ON RFOUT
op
ac lin 1 2.448e9 2.448e9
let load_ff = imag(i(vsense)/v(rfdet))/(2*pi*2.448e9)*1e15
echo "det_load_ff = $&load_ff"

* OFF CURRENT
alterparam en=0
alterparam step_dbm=0
alterparam level_dbm=-35
reset
tran 1n 2u
meas tran off_a avg i(vddet) from=1.5u to=2u
let off_na = abs(off_a)*1e9
echo "det_off_na = $&off_na"
.endc
.end
