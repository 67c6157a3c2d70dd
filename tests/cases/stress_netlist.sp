stress case
* two MOS in a cell, one of them twice through a nested cell, one at the top
.subckt cell a b c
xm1 a b c c sky130_fd_pr__nfet_01v8 w=1
+ l=0.5
xinner a c inner
.ends cell
.subckt inner p q
xm2 p q 0 q sky130_fd_pr__pfet_01v8 w=1 l=1 $ inline note
.ends inner
x1 n1 n2 n3 cell
xm3 n1 n3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
r1 n1 0 1k
.control
xignored n1 n2 n3 cell
.endc
.end
