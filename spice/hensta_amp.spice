* hensta_amp: folded first stage on VDD, stacked class-AB summing branch on VDDA
.subckt hensta_amp VDD VDDA VSS INP INN OUT VMID VCN VCP VCL VBN VBNC VBT IBA GP GN IREF_ON

* input pair, pfet_01v8_lvt on VDD
* The wells go to VDD, not to the sources. Near 0 V input the body effect lifts the sources clear of
* the fold nodes at fast, and near 0.65 V it has almost vanished, so the tails keep their headroom
* at slow.
* L 1, 480 um2 a device
* 0.5 mV of Vth sigma each
XM1 F1 INN S1 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 m=24 mult=24 as=5.8 ad=5.8 ps=40.58 pd=40.58
XM2 F2 INP S2 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 m=24 mult=24 as=5.8 ad=5.8 ps=40.58 pd=40.58

* split tails, 12 uA each
* L 8 for offset
* Vth reaches the input 0.84 times over at slow
XMT1 S1 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 m=6 mult=6 as=5.8 ad=5.8 ps=40.58 pd=40.58
XMT2 S2 VBT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=8 m=6 mult=6 as=5.8 ad=5.8 ps=40.58 pd=40.58

* source degeneration
* about 8 kOhm, pair gm about 110 uS at slow
* 24 uA tail slews the Miller capacitor at 12 V/us
XRD1 S1 SM VSS sky130_fd_pr__res_high_po w=1 l=12
XRD2 SM S2 VSS sky130_fd_pr__res_high_po w=1 l=12

* fold sinks, 30 uA each
* three times the W 40 L 8 IREF diode
* 1.25 times the tail, for full-scale steps
* W/L 15, saturated with the fold nodes near 0.2 V
* pair still 0.1 V clear at 0 V input at fast
* Vth reaches the input 4.4 times over at slow
* gates on VBF, behind XRF
XMF1 F1 VBF VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=8 m=8 mult=8 as=4.35 ad=4.35 ps=30.58 pd=30.58
XMF2 F2 VBF VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=8 m=8 mult=8 as=4.35 ad=4.35 ps=30.58 pd=30.58

* fold cascodes
* small on purpose, larger ones sit lower and add offset
XMC1 C1 VBNC F1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=2 mult=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMC2 GN VBNC F2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=2 mult=2 as=2.9 ad=2.9 ps=20.58 pd=20.58

* cascodes to the VDDA mirror
* Two deep n-well cascodes sit in series, because with VDD down the mirror carries nothing and PD
* idles at VDDA. The upper one (gate VCN) takes that drop, and the lower one (gate VMID) keeps C1
* under VMID.
XMCH1  PD  VCN  CH1 CH1 sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=2 mult=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMCH1B CH1 VMID C1  C1  sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=2 mult=2 as=2.9 ad=2.9 ps=20.58 pd=20.58

* summing mirror on VDDA, 18 uA
* small, for a PD pole clear of the loop
XMPD PD PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=8 m=2 mult=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMPO GP PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=8 m=2 mult=2 as=2.9 ad=2.9 ps=20.58 pd=20.58

* floating class-AB control
* MAPC (gate VCL) and MANC (gate VCN) hold the middle nodes NA and NB near 1.2 V, because GP - GN
* reaches 2 V at fast and no single device may see it.
XMAP  NA VAP GP GP sky130_fd_pr__pfet_01v8_lvt w=9 l=0.5 as=2.61 ad=2.61 ps=18.58 pd=18.58
XMAPC GN VCLA NA NA sky130_fd_pr__pfet_01v8_lvt w=9 l=0.5 as=2.61 ad=2.61 ps=18.58 pd=18.58
XMAN  NB VAN GN GN sky130_fd_pr__nfet_01v8 w=4.5 l=0.5 as=1.31 ad=1.31 ps=9.58 pd=9.58
XMANC GP VCN NB NB sky130_fd_pr__nfet_01v8 w=4.5 l=0.5 as=1.31 ad=1.31 ps=9.58 pd=9.58

* MAPC gate switch
* MAPC's gate moves from VCL to VMID while EN is low (VDD down, or VDD up without IREF), because
* GN then sits near VSS and MAPC on VCL would put MAP over its rating.
* deep n-well, p-well on VCL, its source
* drain junction clear of VCLA's kick over VMID
XMCLS VCLA EN VCL  VCL  sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMCLK VCLA EN VMID VMID sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* middle-node keepers
* NA and NB each have a string of about 2 MOhm to VMID, because they float while VDD or IREF is
* missing. Each string ends in an lvt pfet gated by MKG, which must be off in operation (VMID - VDD
* is at most 0.1 V) to keep the keeper's current out of GN's side. It must still conduct with VDD
* held at 1.0 V, because only the keeper's current then holds NA high enough for MAP.
XRKA1 NA  KA1  VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRKA2 KA1 KA2  VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XMKA  KA2 MKG VMID VMID sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XRKB1 NB  KB1  VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRKB2 KB1 KB2  VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XMKB  KB2 MKG VMID VMID sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
* MKA and MKB gate
* MKG follows VDD but stays within a threshold of VMID, because GP and NA dip about 0.12 V under
* VSS as VDDA ramps down with VDD up. No device here may touch VDDA, since MKG sits at VSS with VDD
* down.
XMKGU MKG VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMKGC MKG MKG VMID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
* keepers on while IREF is missing
XMKGD MKG DET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* bias sense on VDD
* DET is high while VDD is up and VBNC is not, which is the state with both supplies up and IREF
* still missing. NA would then float down under GP, which sits near VDDA. EN is DET's complement
* and low whenever VDD is down. The sense takes VBNC rather than IREF, so that EN rises together
* with the VAP replicas, whose sinks VBNC also gates.
* MSAB's size, flips as the VAP replicas' sinks start
XMDS DET VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
* L 20, tens of nA
XMDU DET VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMEP EN DET VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMEN EN DET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* IBA diode on VDDA
XMPA IBA IBA VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

* GP pull-up, IREF off
* MPU must be off in operation, and MPUS holds IREF_ON at VDDA for that. The enable's own sink is
* gated by the IREF line alone, so the pull-up stays off while IREF flows and VDD is still low.
* Once IREF is gone the resistor takes IREF_ON to VMID, and MPU lifts GP to one nfet threshold
* below VDDA, not to VDDA, where MAP would pass its rating.
* 2 uA enable sink
XMPUN  NPU3 VBN  VSS  VSS  sky130_fd_pr__nfet_01v8 w=4 l=8 m=2 mult=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMPUC  NPU2 VBN  NPU3 VSS  sky130_fd_pr__nfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* The second diode keeps the cascode within 1.8 V while the sink is off, when the diodes carry
* nothing and NPU2 rests near VMID - Vth.
* deep n-well cascode from VMID
XMPUH  NPU1 VMID NPU2 NPU2 sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* small diodes and MPUS
* NPU1 follows NPU2 down as IREF comes up
XMPUE  NPU1 NPU1 NPU  NPU  sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 as=0.15 ad=0.15 ps=1.58 pd=1.58
XMPUD  NPU  NPU  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 as=0.15 ad=0.15 ps=1.58 pd=1.58
XMPUS  IREF_ON  NPU  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XRPU1 IREF_ON  RPU1 VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XRPU2 RPU1 VMID VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XMPU  GPD IREF_ON VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
* deep n-well diode, p-well on GP
XMPUV GPD GPD GP GP sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* VAP replicas, 6.25 uA
* The replica sinks have VBNC cascodes so that they stop while VDD is down, because IREF alone must
* not pull GP down and turn MP1 on.
* one MP1 finger (W 8) at 6.25 uA
* the 75 uA quiescent density of MP1's 12 fingers
XMPQ  VQP VQP VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMAPQ VAP VAP VQP VQP sky130_fd_pr__pfet_01v8_lvt w=6.25 l=0.5 as=1.81 ad=1.81 ps=13.08 pd=13.08
XMSAC VAP VMID NSA NSA sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMSAB NSA VBNC NSA2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
* This MIM holds NSA2 down as IREF arrives with VDD down, when it sits between two off devices.
* about 50 fF
XCSA2 NSA2 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMSA  NSA2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6.25 l=8 m=4 mult=4 as=1.81 ad=1.81 ps=13.08 pd=13.08

* VAN replicas, 6.25 uA
XMSB  NSB IBA VDDA VDDA sky130_fd_pr__pfet_01v8 w=2.5 l=2 as=0.73 ad=0.73 ps=5.58 pd=5.58
* lvt cascode from VMID
* source above VMID with IBA off
* MSB under 1.8 V while VAN is low
XMSBC VAN VMID NSB NSB sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
* NSB floor, deep n-well, off in operation. With IBA off NSB floats between two off devices, and
* this holds it near VCN - Vth.
XMSBF VDDA VCN NSB NSB sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMANQ VAN VAN VQN VQN sky130_fd_pr__nfet_01v8 w=3.125 l=0.5 as=0.91 ad=0.91 ps=6.83 pd=6.83
* W 3.33 at 6.25 uA
* the 75 uA density of MN1 (W 40)
XMNQ  VQN VQN VSS VSS sky130_fd_pr__nfet_01v8 w=3.333 l=0.5 as=0.97 ad=0.97 ps=7.25 pd=7.25

* GP clamp, MP1 near 1 mA
* With VDD down the sink stops, so KP rises whenever MPS conducts and MCLP holds GP near
* VDDA - 0.7 V.
* MP1 at 1/100 against the 10 uA sink
* KP swings hard as MP1 passes 1 mA
XMPS   KP   GP   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.96 l=0.5 as=0.28 ad=0.28 ps=2.5 pd=2.5
* gate VCN, KP within 1.8 V of VDDA
XMSCC  KP   VCN  NSCH NSCH sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
* gate VMID, NSC under VMID for MSCB
XMSCCB NSCH VMID NSC  NSC  sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMSCB NSC VBNC NSC2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
* about 50 fF, as on NSA2
XCSC2 NSC2 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMSC  NSC2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=8 m=4 mult=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
XMCLP VDDA KP GP GP sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XCKP  KP VDDA sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* KP floor
* This diode holds KP about 1.2 V under VDDA, because below the knee the sink wins and would pull
* KP to VSS, past MPS's rating.
XMKF  KP KP VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

* GN clamp, MN1 near 1 mA
* With VDD down KN sits low, so the clamp also holds GN near VSS.
* 12.5 uA from VDD
XMSE  KN VBT VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=8 m=6 mult=6 as=2.9 ad=2.9 ps=20.58 pd=20.58
* MN1 at 1/80, KN falls as MN1 passes 1 mA
XMNS  KN GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.15 ad=0.15 ps=1.58 pd=1.58
* KN floor, off in operation
* As IREF arrives with VDD up, VBT falls and MSE's channel draws its charge from KN, which would
* go below VSS.
XMSEF VDD VBT KN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMCLN VSS KN GN GN sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XCKN  KN VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* cascoded Miller capacitor
* about 1.5 pF, scaled with the pair's gm
* 2.4 MHz gain-4 crossover at slow
* 64 degrees worst, gain 2 with 20 pF at fast
XCC OUT F2 sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* fold-sink gate filter
* The fold sinks take their gates from VBN through this resistor, because the fold nodes rise by
* about 25 mV while the loop slews and the sinks, near the triode edge, would couple that into IREF
* and on into VDAC. The sinks then follow IREF slowly, which sets start-up with IREF arriving last.
* about 100 kOhm
XRF VBN VBF VSS sky130_fd_pr__res_high_po w=0.35 l=100

* wire load, estimated
CW1 GP VSS 20f
CW2 GN VSS 20f
CW3 F1 VSS 10f
CW4 F2 VSS 10f
CW5 PD VSS 10f
.ends hensta_amp
