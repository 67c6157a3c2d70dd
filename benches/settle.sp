Hensta settling from code 10 to 255 and back
.include spice/hensta.spice
.include benches/stim/settle.sp
xdut vdd vdda 0 iref clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 range out hensta
rload out 0 10k
cload out 0 20p
vvddref vddref 0 {vdd}

.option klu
.control
save v(out) v(clk) v(gainval) v(vddref)
tran 1n 12.5u 0 5n
wrdata settle.txt v(out) v(clk) v(gainval) v(vddref)
.endc
.end
