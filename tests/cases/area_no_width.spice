* a MOS without its width
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 l=1
