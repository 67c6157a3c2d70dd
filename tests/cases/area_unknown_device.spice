* a device with no area rule
XQ1 A B VSS sky130_fd_pr__npn_05v5 area=1
