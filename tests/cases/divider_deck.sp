Divider deck: a known answer for the plain-deck runner
.include cells/notalo.spice

r1 top mid 1k
r2 mid 0 3k
vtop top 0 dc {vdd}

.control
set num_threads=1
op
let mid = v(mid)
echo "mid_v = $&mid"
.endc
.end
