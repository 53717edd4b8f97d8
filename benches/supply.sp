Notalo supply bench: start-up from 0 V, idle current and mid node
.include cells/notalo_core.spice
.include cells/notalo.spice
.include cells/inductor_q10.spice
.include benches/harness.sp

.param gmode=1 gmode_after=1 t_gmode=1 trim=4 ramp=1 t_ramp=1u port2_ac=0
* the crossings run this deck on the RC extraction too
.option klu

vport1 PORT1 0 dc 0

.tran 5n 10u 0 10n
.control
set num_threads=1
* labelled nets only, so the deck runs on the extracted core too
save i(vsupply) v(xdut.mid)
run

* final values over the last microsecond
let supply = -i(vsupply)
let mid = v(xdut.mid)
let tail = time ge 9u
let idd_final = mean(supply*tail)/mean(tail)
let mid_final = mean(mid*tail)/mean(tail)
let idd = idd_final*1e3
echo "idd_ma = $&idd"
echo "vmid_v = $&mid_final"

* last time either leaves its 2 % band, from the supply reaching 90 %
let outside = (abs(supply - idd_final) gt 0.02*idd_final) + (abs(mid - mid_final) gt 0.02*mid_final)
let late = vecmax(time*(outside gt 0))
let settle = (late - 0.9u)*1e6
if settle lt 0
  let settle = 0
end
echo "settle_us = $&settle"
.endc
.end
