Hensta output range at code 0 on the low range and code 255 on the high range
.include spice/hensta.spice
.include benches/stim/swing.sp
xcore vdd vdda 0 iref t1 t2 t3 t4 t5 t6 t7 t1_b t2_b t3_b t4_b t5_b t6_b t7_b b0 b1 b2 b3 b4 b0_b b1_b b2_b b3_b b4_b gain4 gain4_b fb fb out hensta_core
rload out 0 10k
vvddaref vddaref 0 {vdda}

.option klu
.control
op
let bottom = v(out)*1e3
set low = "$&bottom"
alterparam sel=1
reset
op
let bottom_mv = $low
let top_v = v(out)
let headroom_v = v(vddaref) - v(out)
echo "bottom_mv = $&bottom_mv"
echo "top_v = $&top_v"
echo "headroom_v = $&headroom_v"
.endc
.end
