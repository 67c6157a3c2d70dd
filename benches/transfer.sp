Hensta static transfer over both ranges
.include spice/hensta.spice
.include benches/stim/transfer.sp
xdut vdd vdda 0 iref clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 range out hensta
rload out 0 10k
cload out 0 20p
vvddref vddref 0 {vdd}

.option klu
.control
save v(out) v(clk) v(codeval) v(gainval) v(vddref)
tran 2n 72.5u 0 50n
wrdata transfer.txt v(out) v(clk) v(codeval) v(gainval) v(vddref)
.endc
.end
