* hensta_bias: cascoded mirrors from IREF
.subckt hensta_bias VDD VDDA VSS IREF VMID VBNC VBT IDAC IBP IBN IBA

* reference diode, 10 uA
* W/L of 5 gives every sink about 0.13 V of saturation voltage. The lvt device on top, with its
* gate on IREF too, holds MB1's drain near the 0.15 V that the cascoded sinks' drains see, so the
* copies are not 4% short. It needs no cascode line, because IREF may flow before VDD is up.
* IREF is the nfet gate line of every sink in the design.
XMB1  NB1 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=8 m=4 mult=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMB1C IREF IREF NB1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 m=6 mult=6 as=2.9 ad=2.9 ps=20.58 pd=20.58

* cascode line, about Vgs + 0.35 V
XMBC  VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=8 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMBCS VBNC VBT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 m=2 mult=2 as=5.8 ad=5.8 ps=40.58 pd=40.58

* tail line, diode matched to the amplifier's tail fingers, 12 uA
* Every VBT device is L 8 like the tails, so the ratios hold.
* Its sink is not cascoded: VBNC is made from VBT, and a cascode here would allow a state with
* no current at all.
XMBT VBT VBT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 m=6 mult=6 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMB2 VBT IREF VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=8 m=4 mult=4 as=3.48 ad=3.48 ps=24.58 pd=24.58

* DAC reference, 10 uA sink
* The cascode copies the reference diode's lvt device, so XMB3's drain sits where XMB1's does.
* Under VBNC it sat elsewhere and IDAC ran 1.7 % short at slow.
XMB3C IDAC IREF NB3 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 m=6 mult=6 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMB3  NB3 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=8 m=4 mult=4 as=2.9 ad=2.9 ps=20.58 pd=20.58

* output-stage sink, 5 uA, into a VDDA diode
* The deep n-well cascode (gate VMID) takes the drop from a pin that sits near VDDA - 1 V.
* Its low-voltage cascode is gated by IREF, like the reference diode's, not by VBNC: the output
* stage's P loop must be biased whenever IREF flows, so that it holds MP2's gate before the
* amplifier wakes up with VDD and turns MP1 on.
* The lvt diode above it keeps it within 1.8 V while IREF is off, when the VDDA diode carries
* nothing and NB4H rests near VMID - Vth; without it the cascode reached 2.04 V at slow.
XMB4D IBPH IBPH IBP IBP sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMB4H IBPH VMID NB4H NB4H sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMB4C NB4H IREF NB4 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 m=3 mult=3 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMB4  NB4 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=8 m=4 mult=4 as=1.45 ad=1.45 ps=10.58 pd=10.58

* amplifier VDDA sink, 10 uA
* lvt diode for the same reason as MB4D
XMB5D IBAH IBAH IBA IBA sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMB5H IBAH VMID NB5H NB5H sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMB5C NB5H VBNC NB5 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMB5  NB5 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=8 m=4 mult=4 as=2.9 ad=2.9 ps=20.58 pd=20.58

* output-stage source, 5 uA from VDD
XMB6 IBN VBT VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=8 m=5 mult=5 as=2.9 ad=2.9 ps=20.58 pd=20.58

* wire load, estimated
CW1 IREF VSS 20f
CW2 VBNC VSS 20f
CW3 VBT VSS 20f
.ends hensta_bias
