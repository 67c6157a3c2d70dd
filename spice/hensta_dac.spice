* hensta_dac: current-steering DAC, 255 units of IDAC/20 into a 5.08 kOhm load
.subckt hensta_dac VDD VSS IDAC T1 T2 T3 T4 T5 T6 T7 T1_B T2_B T3_B T4_B T5_B T6_B T7_B B0 B1 B2 B3 B4 B0_B B1_B B2_B B3_B B4_B VDAC

* reference, 20 units
* IDAC, every unit's gate line
* a unit stack, so its source sees the units' drain voltage
* m with mult, one mismatch draw for the whole area
XREF_SRC REF_MID IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58 m=20 mult=20
XREF_CAS IDAC VSS REF_MID VDD sky130_fd_pr__pfet_01v8 w=1 l=1.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=20 mult=20
XREF_FLOOR VDD IDAC REF_MID VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* wire load, estimated
CIDAC IDAC VSS 100f

* load
* Keep W 1 um, the width of the resistor that sets IREF outside the IP. Full scale holds over the
* resistor corners only while both are the same model.
XRL VDAC VSS VSS sky130_fd_pr__res_high_po w=1 l=14.47
* wire load, estimated
CVDAC VDAC VSS 100f

* unit cells, IDAC/20 each
* sources W L 25 um2 at 0.25 V overdrive
* unit sigma near 1 %
* cascodes one a line, W/L 2/3 of a unit
* switches lvt W 4 L 0.35, headroom at slow, 85 C
* one instance a unit source, each its own mismatch
* Keep the cascodes' area small. As VDD comes up, or IREF arrives with VDD up, a line's cascode
* turns on and draws its channel charge from the common node, which the pfet switches cannot hold
* above VSS.
* Each line's node under its cascode, and the reference's, has a floor (an nfet from VDD gated by
* IDAC, off in operation). As IREF arrives with VDD up, the falling gate line draws the units'
* channel charge from that node, which would go below VSS with the cascode off.
* The cascode gates are tied to VSS on purpose. The cascode's own source-gate voltage leaves the
* unit source 0.35 V or more at every corner, so no cascode bias is needed.

* T1, 32 units
XT1_SRC1 T1_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT1_SRC2 T1_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT1_SRC3 T1_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT1_SRC4 T1_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT1_SRC5 T1_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT1_SRC6 T1_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT1_SRC7 T1_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT1_SRC8 T1_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT1_SRC9 T1_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT1_SRC10 T1_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT1_SRC11 T1_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT1_SRC12 T1_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT1_SRC13 T1_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT1_SRC14 T1_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT1_SRC15 T1_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT1_SRC16 T1_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT1_SRC17 T1_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT1_SRC18 T1_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT1_SRC19 T1_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT1_SRC20 T1_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT1_SRC21 T1_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT1_SRC22 T1_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT1_SRC23 T1_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT1_SRC24 T1_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT1_SRC25 T1_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT1_SRC26 T1_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT1_SRC27 T1_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT1_SRC28 T1_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT1_SRC29 T1_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT1_SRC30 T1_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT1_SRC31 T1_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT1_SRC32 T1_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT1_CAS T1_COMMON VSS T1_N VDD sky130_fd_pr__pfet_01v8 w=1 l=1.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=32 mult=32
XT1_FLOOR VDD IDAC T1_N VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XT1_OUT VDAC T1_B T1_COMMON VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
XT1_DUMP VSS T1 T1_COMMON VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
* wire load, estimated
CT1_N T1_N VSS 30f
CT1_COMMON T1_COMMON VSS 30f

* T2, 32 units
XT2_SRC1 T2_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT2_SRC2 T2_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT2_SRC3 T2_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT2_SRC4 T2_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT2_SRC5 T2_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT2_SRC6 T2_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT2_SRC7 T2_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT2_SRC8 T2_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT2_SRC9 T2_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT2_SRC10 T2_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT2_SRC11 T2_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT2_SRC12 T2_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT2_SRC13 T2_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT2_SRC14 T2_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT2_SRC15 T2_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT2_SRC16 T2_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT2_SRC17 T2_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT2_SRC18 T2_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT2_SRC19 T2_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT2_SRC20 T2_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT2_SRC21 T2_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT2_SRC22 T2_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT2_SRC23 T2_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT2_SRC24 T2_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT2_SRC25 T2_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT2_SRC26 T2_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT2_SRC27 T2_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT2_SRC28 T2_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT2_SRC29 T2_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT2_SRC30 T2_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT2_SRC31 T2_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT2_SRC32 T2_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT2_CAS T2_COMMON VSS T2_N VDD sky130_fd_pr__pfet_01v8 w=1 l=1.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=32 mult=32
XT2_FLOOR VDD IDAC T2_N VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XT2_OUT VDAC T2_B T2_COMMON VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
XT2_DUMP VSS T2 T2_COMMON VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
* wire load, estimated
CT2_N T2_N VSS 30f
CT2_COMMON T2_COMMON VSS 30f

* T3, 32 units
XT3_SRC1 T3_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT3_SRC2 T3_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT3_SRC3 T3_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT3_SRC4 T3_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT3_SRC5 T3_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT3_SRC6 T3_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT3_SRC7 T3_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT3_SRC8 T3_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT3_SRC9 T3_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT3_SRC10 T3_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT3_SRC11 T3_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT3_SRC12 T3_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT3_SRC13 T3_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT3_SRC14 T3_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT3_SRC15 T3_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT3_SRC16 T3_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT3_SRC17 T3_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT3_SRC18 T3_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT3_SRC19 T3_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT3_SRC20 T3_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT3_SRC21 T3_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT3_SRC22 T3_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT3_SRC23 T3_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT3_SRC24 T3_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT3_SRC25 T3_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT3_SRC26 T3_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT3_SRC27 T3_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT3_SRC28 T3_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT3_SRC29 T3_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT3_SRC30 T3_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT3_SRC31 T3_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT3_SRC32 T3_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT3_CAS T3_COMMON VSS T3_N VDD sky130_fd_pr__pfet_01v8 w=1 l=1.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=32 mult=32
XT3_FLOOR VDD IDAC T3_N VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XT3_OUT VDAC T3_B T3_COMMON VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
XT3_DUMP VSS T3 T3_COMMON VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
* wire load, estimated
CT3_N T3_N VSS 30f
CT3_COMMON T3_COMMON VSS 30f

* T4, 32 units
XT4_SRC1 T4_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT4_SRC2 T4_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT4_SRC3 T4_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT4_SRC4 T4_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT4_SRC5 T4_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT4_SRC6 T4_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT4_SRC7 T4_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT4_SRC8 T4_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT4_SRC9 T4_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT4_SRC10 T4_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT4_SRC11 T4_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT4_SRC12 T4_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT4_SRC13 T4_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT4_SRC14 T4_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT4_SRC15 T4_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT4_SRC16 T4_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT4_SRC17 T4_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT4_SRC18 T4_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT4_SRC19 T4_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT4_SRC20 T4_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT4_SRC21 T4_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT4_SRC22 T4_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT4_SRC23 T4_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT4_SRC24 T4_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT4_SRC25 T4_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT4_SRC26 T4_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT4_SRC27 T4_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT4_SRC28 T4_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT4_SRC29 T4_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT4_SRC30 T4_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT4_SRC31 T4_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT4_SRC32 T4_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT4_CAS T4_COMMON VSS T4_N VDD sky130_fd_pr__pfet_01v8 w=1 l=1.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=32 mult=32
XT4_FLOOR VDD IDAC T4_N VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XT4_OUT VDAC T4_B T4_COMMON VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
XT4_DUMP VSS T4 T4_COMMON VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
* wire load, estimated
CT4_N T4_N VSS 30f
CT4_COMMON T4_COMMON VSS 30f

* T5, 32 units
XT5_SRC1 T5_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT5_SRC2 T5_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT5_SRC3 T5_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT5_SRC4 T5_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT5_SRC5 T5_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT5_SRC6 T5_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT5_SRC7 T5_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT5_SRC8 T5_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT5_SRC9 T5_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT5_SRC10 T5_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT5_SRC11 T5_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT5_SRC12 T5_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT5_SRC13 T5_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT5_SRC14 T5_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT5_SRC15 T5_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT5_SRC16 T5_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT5_SRC17 T5_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT5_SRC18 T5_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT5_SRC19 T5_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT5_SRC20 T5_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT5_SRC21 T5_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT5_SRC22 T5_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT5_SRC23 T5_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT5_SRC24 T5_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT5_SRC25 T5_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT5_SRC26 T5_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT5_SRC27 T5_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT5_SRC28 T5_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT5_SRC29 T5_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT5_SRC30 T5_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT5_SRC31 T5_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT5_SRC32 T5_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT5_CAS T5_COMMON VSS T5_N VDD sky130_fd_pr__pfet_01v8 w=1 l=1.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=32 mult=32
XT5_FLOOR VDD IDAC T5_N VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XT5_OUT VDAC T5_B T5_COMMON VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
XT5_DUMP VSS T5 T5_COMMON VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
* wire load, estimated
CT5_N T5_N VSS 30f
CT5_COMMON T5_COMMON VSS 30f

* T6, 32 units
XT6_SRC1 T6_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT6_SRC2 T6_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT6_SRC3 T6_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT6_SRC4 T6_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT6_SRC5 T6_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT6_SRC6 T6_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT6_SRC7 T6_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT6_SRC8 T6_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT6_SRC9 T6_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT6_SRC10 T6_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT6_SRC11 T6_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT6_SRC12 T6_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT6_SRC13 T6_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT6_SRC14 T6_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT6_SRC15 T6_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT6_SRC16 T6_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT6_SRC17 T6_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT6_SRC18 T6_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT6_SRC19 T6_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT6_SRC20 T6_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT6_SRC21 T6_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT6_SRC22 T6_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT6_SRC23 T6_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT6_SRC24 T6_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT6_SRC25 T6_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT6_SRC26 T6_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT6_SRC27 T6_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT6_SRC28 T6_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT6_SRC29 T6_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT6_SRC30 T6_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT6_SRC31 T6_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT6_SRC32 T6_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT6_CAS T6_COMMON VSS T6_N VDD sky130_fd_pr__pfet_01v8 w=1 l=1.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=32 mult=32
XT6_FLOOR VDD IDAC T6_N VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XT6_OUT VDAC T6_B T6_COMMON VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
XT6_DUMP VSS T6 T6_COMMON VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
* wire load, estimated
CT6_N T6_N VSS 30f
CT6_COMMON T6_COMMON VSS 30f

* T7, 32 units
XT7_SRC1 T7_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT7_SRC2 T7_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT7_SRC3 T7_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT7_SRC4 T7_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT7_SRC5 T7_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT7_SRC6 T7_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT7_SRC7 T7_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT7_SRC8 T7_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT7_SRC9 T7_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT7_SRC10 T7_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT7_SRC11 T7_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT7_SRC12 T7_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT7_SRC13 T7_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT7_SRC14 T7_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT7_SRC15 T7_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT7_SRC16 T7_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT7_SRC17 T7_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT7_SRC18 T7_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT7_SRC19 T7_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT7_SRC20 T7_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT7_SRC21 T7_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT7_SRC22 T7_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT7_SRC23 T7_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT7_SRC24 T7_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT7_SRC25 T7_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT7_SRC26 T7_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT7_SRC27 T7_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT7_SRC28 T7_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT7_SRC29 T7_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT7_SRC30 T7_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT7_SRC31 T7_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT7_SRC32 T7_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XT7_CAS T7_COMMON VSS T7_N VDD sky130_fd_pr__pfet_01v8 w=1 l=1.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=32 mult=32
XT7_FLOOR VDD IDAC T7_N VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XT7_OUT VDAC T7_B T7_COMMON VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
XT7_DUMP VSS T7 T7_COMMON VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
* wire load, estimated
CT7_N T7_N VSS 30f
CT7_COMMON T7_COMMON VSS 30f

* B4, 16 units
XB4_SRC1 B4_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XB4_SRC2 B4_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XB4_SRC3 B4_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XB4_SRC4 B4_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XB4_SRC5 B4_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XB4_SRC6 B4_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XB4_SRC7 B4_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XB4_SRC8 B4_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XB4_SRC9 B4_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XB4_SRC10 B4_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XB4_SRC11 B4_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XB4_SRC12 B4_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XB4_SRC13 B4_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XB4_SRC14 B4_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XB4_SRC15 B4_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XB4_SRC16 B4_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XB4_CAS B4_COMMON VSS B4_N VDD sky130_fd_pr__pfet_01v8 w=1 l=1.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=16 mult=16
XB4_FLOOR VDD IDAC B4_N VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XB4_OUT VDAC B4_B B4_COMMON VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
XB4_DUMP VSS B4 B4_COMMON VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
* wire load, estimated
CB4_N B4_N VSS 20f
CB4_COMMON B4_COMMON VSS 20f

* B3, 8 units
XB3_SRC1 B3_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XB3_SRC2 B3_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XB3_SRC3 B3_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XB3_SRC4 B3_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XB3_SRC5 B3_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XB3_SRC6 B3_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XB3_SRC7 B3_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XB3_SRC8 B3_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XB3_CAS B3_COMMON VSS B3_N VDD sky130_fd_pr__pfet_01v8 w=1 l=1.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=8 mult=8
XB3_FLOOR VDD IDAC B3_N VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XB3_OUT VDAC B3_B B3_COMMON VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
XB3_DUMP VSS B3 B3_COMMON VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
* wire load, estimated
CB3_N B3_N VSS 10f
CB3_COMMON B3_COMMON VSS 10f

* B2, 4 units
XB2_SRC1 B2_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XB2_SRC2 B2_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XB2_SRC3 B2_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XB2_SRC4 B2_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XB2_CAS B2_COMMON VSS B2_N VDD sky130_fd_pr__pfet_01v8 w=1 l=1.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=4 mult=4
XB2_FLOOR VDD IDAC B2_N VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XB2_OUT VDAC B2_B B2_COMMON VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
XB2_DUMP VSS B2 B2_COMMON VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
* wire load, estimated
CB2_N B2_N VSS 10f
CB2_COMMON B2_COMMON VSS 10f

* B1, 2 units
XB1_SRC1 B1_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XB1_SRC2 B1_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XB1_CAS B1_COMMON VSS B1_N VDD sky130_fd_pr__pfet_01v8 w=1 l=1.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=2 mult=2
XB1_FLOOR VDD IDAC B1_N VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XB1_OUT VDAC B1_B B1_COMMON VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
XB1_DUMP VSS B1 B1_COMMON VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
* wire load, estimated
CB1_N B1_N VSS 10f
CB1_COMMON B1_COMMON VSS 10f

* B0, 1 unit
XB0_SRC1 B0_N IDAC VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=10 as=0.725 ad=0.725 ps=5.58 pd=5.58
XB0_CAS B0_COMMON VSS B0_N VDD sky130_fd_pr__pfet_01v8 w=1 l=1.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XB0_FLOOR VDD IDAC B0_N VSS sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XB0_OUT VDAC B0_B B0_COMMON VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
XB0_DUMP VSS B0 B0_COMMON VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
* wire load, estimated
CB0_N B0_N VSS 10f
CB0_COMMON B0_COMMON VSS 10f

.ends hensta_dac
