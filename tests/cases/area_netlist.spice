* known-area netlist for tests/test_area.py
.subckt known A B VSS VDD
* (10 + 1.0) x (4 + 0.8) x 2 = 105.6
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 as=1 ad=1 ps=1 pd=1 m=2 mult=2
* (0.5 + 1.0) x (1 + 0.8) = 2.7
XM2 A B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
* (1 + 1.0) x (7 + 2.0) = 18
XR1 A B VSS sky130_fd_pr__res_high_po w=1 l=7
* (8 + 1) x (8 + 1) = 81
XC1 A VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* 20 x 3 = 60
X1 A VSS VSS VDD VDD B sky130_fd_sc_hd__inv_2 m=3
.ends known
