* hensta_bias: cascoded mirrors from IREF
.subckt hensta_bias VDD VDDA VSS IREF VMID VBNC VBT IDAC IBP IBN IBA

* reference diode, 10 uA
* W/L 5, every sink's saturation voltage about 0.13 V
XMB1  NB1 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=8 m=4 mult=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
* The lvt device on top takes its gate from IREF, not a cascode line, because IREF may flow before
* VDD is up.
* holds MB1's drain near the sinks' 0.15 V
XMB1C IREF IREF NB1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 m=6 mult=6 as=2.9 ad=2.9 ps=20.58 pd=20.58

* cascode line
* about Vgs + 0.35 V
XMBC  VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=8 as=0.87 ad=0.87 ps=6.58 pd=6.58
XMBCS VBNC VBT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 m=2 mult=2 as=5.8 ad=5.8 ps=40.58 pd=40.58

* tail line, 12 uA
* matches the amplifier's tail fingers
* every VBT device at L 8, as the tails
XMBT VBT VBT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 m=6 mult=6 as=5.8 ad=5.8 ps=40.58 pd=40.58
* The sink is not cascoded, because VBNC is made from VBT and a cascode here would allow a state
* with no current at all.
XMB2 VBT IREF VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=8 m=4 mult=4 as=3.48 ad=3.48 ps=24.58 pd=24.58

* DAC reference, 10 uA sink
* copies XMB1C, XMB3's drain where XMB1's is
XMB3C IDAC IREF NB3 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 m=6 mult=6 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMB3  NB3 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=8 m=4 mult=4 as=2.9 ad=2.9 ps=20.58 pd=20.58

* output-stage sink, 5 uA
* lvt diode, XMB4H within 1.8 V while IREF is off
XMB4D IBPH IBPH IBP IBP sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* deep n-well, takes the drop from IBP near VDDA - 1 V
XMB4H IBPH VMID NB4H NB4H sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
* The low-voltage cascode is gated by IREF, not VBNC, because the P loop must hold MP2's gate
* whenever IREF flows, before the amplifier wakes up with VDD and turns MP1 on.
XMB4C NB4H IREF NB4 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 m=3 mult=3 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMB4  NB4 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=8 m=4 mult=4 as=1.45 ad=1.45 ps=10.58 pd=10.58

* amplifier VDDA sink, 10 uA
* lvt diode, XMB5H within 1.8 V while IREF is off
XMB5D IBAH IBAH IBA IBA sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMB5H IBAH VMID NB5H NB5H sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMB5C NB5H VBNC NB5 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMB5  NB5 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=8 m=4 mult=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
* NB5 ceiling, off in operation
* With VDD up and IREF arriving, VBNC is still low and NB5 floats while MB5's channel forms, which
* lifted it to 1.6 V at fast, and to 2.07 V before VBNC had its MIM.
XMB5K NB5 NB5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.12 ad=0.12 ps=1.42 pd=1.42

* output-stage source, 5 uA from VDD
XMB6 IBN VBT VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=8 m=5 mult=5 as=2.9 ad=2.9 ps=20.58 pd=20.58

* wire load, estimated
CW1 IREF VSS 20f
CW2 VBNC VSS 20f
* VBNC rises in 0.5 to 0.8 us
* As IREF arrives with VDD up at slow, VBT crosses XMBCS's threshold late and VBNC rose in 0.1 us,
* which woke the fold, the VAP replicas and the class-AB branch together faster than the P loop
* follows.
XCBNC VBNC VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
CW3 VBT VSS 20f
.ends hensta_bias
