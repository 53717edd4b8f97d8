Notalo supply bench: start-up from 0 V, idle current and headroom
.include cells/notalo_core.spice
.include cells/notalo.spice
.include benches/harness.sp

.param gmode=1 gmode_after=1 t_gmode=1 trim=4 ramp=1 t_ramp=1u port2_ac=0

vport1 PORT1 0 dc 0

.tran 5n 10u 0 10n
.control
set num_threads=1
save i(vsupply) v(xdut.mid)
+ @m.xdut.xcore.xinput.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xinput.xm1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xgain.xm3.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xgain.xm3.msky130_fd_pr__pfet_01v8[vdsat]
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

* saturation margins at the end of the run
let vds1 = @m.xdut.xcore.xinput.xm1.msky130_fd_pr__nfet_01v8[vds]
let vdsat1 = @m.xdut.xcore.xinput.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let vds3 = @m.xdut.xcore.xgain.xm3.msky130_fd_pr__pfet_01v8[vds]
let vdsat3 = @m.xdut.xcore.xgain.xm3.msky130_fd_pr__pfet_01v8[vdsat]
let margin1 = vds1[length(vds1)-1] - vdsat1[length(vdsat1)-1]
let margin3 = abs(vds3[length(vds3)-1]) - abs(vdsat3[length(vdsat3)-1])
echo "vds1_margin_v = $&margin1"
echo "m3_margin_v = $&margin3"
.endc
.end
