Hensta device stress as IREF arrives after both supplies
.param vdda_first=0 iref_late=2
.include spice/hensta.spice
.include benches/stim/startup.sp
xdut vdd vdda 0 iref clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 range out hensta
rload out 0 10k
cload out 0 20p

* Every node is kept, because the post script reads all four terminals of every MOS.
* The run stops once code 128 has settled after IREF's arrival at 22 us.
.option klu method=gear
.control
set filetype=binary
tran 5n 32u 0 50n
write stress.raw
.endc
.end
