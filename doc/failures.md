# Design failures

Each entry is a failure met while building Hensta, with its cause and the fix.

## Output stage and dynamic bias

- **The kit's deep n-well diode stalls ngspice.** The parasitic p-well to deep n-well diode gave "timestep too small" and failed operating points; a 4 MOhm divider and the diode alone reproduce it, through the model's series resistance. The well junctions are capacitors to VDDA in the schematic, marked as estimates. (sky130_fd_pr__diode_pw2nd_05v5 is the n+ to p-well junction, not the well to deep n-well one.)
- **Following diodes forward-biased their wells.** With the plan's following diodes (bodies at OUT), XP reached 1.48 V at OUT = 0 at the fast corner, putting 2.12 V on MP1, and XN reached 2.28 V at OUT = 3.6 V. The clamp devices now sit in the cascodes' own wells, and the N side uses an nfet.
- **An OTA whose side is off drives the cascode gate to its tail.** G2P went more than 1.88 V above OUT at OUT = 0. An lvt limiter with its gate at VMID in each OTA output leg stops the cascode gate near VMID - 0.37 V (P) and VMID + 0.47 V (N).
- **The N-side pull-up cascode was overstressed.** With its gate at VMID it saw 2.03 V when G2N was low; with its gate at VCP the mirror device saw 2.03 V when unbiased. Two cascodes in series fixed both.
- **XP drooped with both sides idle.** A G2P keeper to XP dragged XP down (-0.05 V window margin at tt), and keepers to VCP and VCN left MP2 and MN2 at 0.54 V of gate drive when unbiased at the fast corner. The cascode-gate keepers go to VMID, the limiters are wider and MP2 has L = 0.35 um.
- **A replica ratio of 20 put the replica pole below the loop's crossover at 5 uA.** The replicas are a quarter of the main stack.

- **A single OUT-gated keeper from XP to VMID pumped MP1's current into VMID.** At power-up with VDD first, VMID went 1.19 V off VDDA/2 and MP2 reached 3.59 V (stress bench, slow, VDDA 3.6 V). A series device switched by the IBN sense fixed it; that window now shows 11 mV.
- **The first bias sense never flipped at slow.** It was a weak pull-up from VCP against IBN, which stayed below its threshold during the VDDA ramp, so the keepers stayed off, XP lagged and MP1 reached 2.3 V at 9.4 us. The sense is now an inverter driven by IBN.
- **A switched G2P keeper fought the running P loop** while IREF was on with VDD down: IBN was absent but IBP was present, and VMID sat 34 mV low. G2P and G2N keep plain 1.9 MOhm poly keepers (a pair of 0.35 x 1000 um segments each), which put that window at 10 to 12 mV.
- **The switch on the XNR keeper lifted its floating middle node 0.55 V as the bias came on**, so the OUT-gated nfet saw 2.38 V. A short switch and a 30 fF MIM on that node removed it.
- **VMID lagged the VDDA ramp by 44.8 mV** because every tap capacitor went to VSS. The ladder's tap capacitors are split between VDDA and VSS in the string's ratio, which gives 7.9 mV.
- **XP fell 0.15 V below its window in the idle case at fast** once the always-on XP keeper was gone: the G2P limiter held G2P at VMID - 0.37 V, where MP2R out-leaked MP1R. With the limiter's gate on VCN, XP holds 1.79 V instead of 1.58 V (scratch DC run).
- **The P loop's tail floated during the unbiased VDDA ramp.** Nothing drove ptail, so it stayed near 0.43 VDDA and put 2.06 to 2.09 V across XMPTAIL (extracted core, stress bench, VDDA 3.6 V). An nfet from VDDA gated by VCN floors the tail near VCN - Vth and is off in operation; removing it in a scratch run brought 2.27 V back.
- **The bias-sense node KS floated at slow and cold with IREF off.** IBN rests near 0.5 V there, which leaves a pfet_01v8 off at VCP - IBN, so KS sat wherever wiring coupling put it and KR never fell. Whether the keepers engaged then depended on the layout, and XP sagged to 1.38 V. The sense pfet is lvt; the same pfet_01v8 at L 2 did not move KS.
- **The N replica loop had 45.3 degrees at 5 uA on the extracted core at fast.** At that current MN2R carries 1 uA and has 20 uS against 0.32 pF on XNR, so the second pole sat near 14 MHz against a 10.3 MHz crossover. Of that capacitance 0.13 pF came through XMKXNR, which is on whenever OUT is high and hung kxnr's MIM and its channel wiring on XNR. XMKXNR is now L 8 and XCGN twice its old area, which gives 58.9 degrees (output_loops, fast, extracted).
- **A feedforward capacitor across MN2R overstressed MN1.** 0.48 pF from G2N to XNR took the N loop to 60.7 degrees at fast, but when OUT rose 1.3 V on the range change at code 255, XNR lifted G2N through it and XN peaked at 2.27 V instead of 2.07 V (stress bench, slow, VDDA 3.6 V). It was dropped.
- **G2P was parked 0.9 V above its working level when the amplifier woke up.** With MP1 off the P loop drives G2P to its limiter (VMID - 0.14 V at slow). As VDD came up past 1.1 V the class-AB branch pulled GP down 0.4 V in about 100 ns, and the loop, with 5 uA and a small error signal, moved G2P down too late: XP reached 2.46 V with OUT at 0 (stress bench, slow, VDDA 3.6 V, extracted core). Four and eight times the tail current gave 2.06 and 2.00 V in scratch runs, but four times cost the P loop 18 degrees at 5 uA. A standing current of about 0.13 uA into XPR, and four times that into XP, kept MP2 at its conduction edge, so G2P rested about 0.1 V above its working level and XP peaked at 1.86 V. It was not kept (see the next two entries), so this case is still open.
- **The standing current came up faster than the P loop.** Switched on with the tail as IREF arrived, it lifted XP to 1.99 V before the loop had pulled G2P down. A 0.9 MOhm and 1.25 pF filter on its gates let it follow about 1 us later, and the same moment gave 1.86 V. The filter alone made the drawn core about 14,000 um2 larger.
- **KR stayed at 0.76 V at slow and -40 C with IREF off**, because KS reaches only about 0.66 V there and the KR inverter's nfet_01v8 pull-down was nearly off. The keepers then passed too little current for the VDDA ramp, XP lagged VMID by 0.36 V, and MP1 saw 2.14 V. An lvt pull-down takes KR to VSS.
- **The standing current outlives IREF at slow, VDDA 3.0 V.** In the hold with VDD and IREF gone, IBP rests only about 1 V under VDDA at -40 C, so the standing sources still pass a little current. KR then takes about 30 us to fall, the keepers stay off, and XP charges until MP2 carries that current with G2P near VMID: 2.22 V across MP2 at 99.5 us (stress bench, slow, VDDA 3.0 V); a scratch run without the standing sources gives 1.73 V there. The standing sources came out again: they would need a switch that opens with IREF itself, not with the slow bias sense, and a filter small enough for the area budget.
- **The P loop died below a VDDA of about 2.5 V at slow.** In the VDD-first order at code 255 the amplifier held MP1 on while VDDA ramped, the pfet_01v8 pair left its tail no headroom, and XP followed VDDA with OUT at 0: 2.10 V across MP2 at 161 us. An lvt pair and an lvt sink cascode (XMNCP) let the loop take over near 2 V, which leaves 1.97 V at slow.
- **Pulling IBP to VDDA to stop the pilot overstressed the bias cascode.** With IREF gone, IBP and so IBPH sat at VDDA, and when IREF came back the sink pulled NB4H down first: 2.11 V across XMB4H at tt (stress bench, VDDA 3.6 V, run to 34 us). The pilot's own gate is switched instead (XMPPK, XMNPSW), and IBP is left alone.
- **A switch in the pilot's current path dumped its node into XPR.** With the switch open the node between the pilot source and the switch either floated (it fell behind the VDDA ramp, 2.18 V across the pilot source at slow) or, held at VDDA, emptied its charge into XPR as IREF arrived (XPR 1.93 V over OUT at slow). Switching the pilot's gate leaves no such node.
- **A pilot into XPR alone pulled XP under its window.** MP2 takes four fifths of the pilot through the link from XPR to XP, and at L 4 that link left XP 82 mV under XPR with MP1 off (1.86 V across MP1, slow, VDDA 3.6 V). The link is L 1, which gives 35 mV.
- **A gate filter on the pilot cost more area than it saved.** 1.9 MOhm and 0.45 pF made the pilot follow IREF about 0.8 us later, but the two resistor segments widened the drawn core by about 200 um. Once the pilot's gate was switched rather than its path, the unfiltered pilot gave 1.89 V at IREF's arrival at tt against 1.88 V with the filter, so the filter went.
- **The N loop parked G2N at the following clamp while OUT was below VMID.** MN2R's source can't rise above OUT, so the loop can't reach VMID there and drives G2N to the clamp at OUT + 1.45 V, up to about 0.45 V over its working level. On the gain change at code 255 OUT rose through VMID from 1.30 V, G2N reached 2.93 V against a working level near 2.53 V, and XN followed OUT past VMID: 2.05 V across MN1 (stress bench, slow, VDDA 3.6 V, extracted core). The G2N ceiling below holds G2N near its working level instead.
- **A shadow of the N replica with its drain on VDDA overstressed itself.** While OUT is low the following clamp holds G2N near OUT + 1.4 V, far under its working level, so the shadow's node fell to VSS and its drain diode sat near VDDA: 2.6 V at slow and 3.3 V at fast across MN2S. The G2N ceiling replaced it.
- **A G2N ceiling below XMPCN2 let the pull-up chain float to VDDA.** Whenever the ceiling blocked the OTA's pull-up, nstack rose to VDDA and XMPCN2 saw 2.31 V from gate to source; with the follower's source on G2N, its gate sat 2.1 to 2.56 V over G2N while the following clamp held G2N low. The follower now sits above XMPCN2.
- **The G2N ceiling clipped the running N loop.** With a 1 um follower and its reference saturating under VDDA, the N loop found no unity gain at 600 uA at slow (VDDA 3.0 V) in output_loops. The follower and its matching diode are 20 um wide and XMPCN2's gate is back on VCP.
- **The ceiling rose with XPR as OUT left VMID.** In the rising step at code 255 on the gain change, XPR jumps 0.1 V before the P loop catches it, and the ceiling followed: XN 1.94 V at slow. A 0.2 pF MIM on nceil slows its rise, which gives 1.90 V.
- **A ceiling reference that stopped with IREF_ON clipped G2N while VDDA ramped in last.** IREF_ON stays low until VDDA is near 2.4 V, the reference's keeper then held nceil at VCN, and XN stayed low while OUT followed VDDA up at code 255: 2.08 V across MN2 at slow. The reference takes its 0.13 uA from IBP instead.
- **kxnr floated near VMID with XNR at VSS**, and the charge KR couples in as the bias comes up took it to 2.0 V over XNR in some layouts. XMKXNL ties it to XNR while the bias is up. Gated by VCP instead, it fed VMID into OUT with VDD down (VMID 50 mV low), and with XMKXNRS's well on kxnr its drain junction forward-biased from VMID (VMID 150 mV low). XMKXNRS's well is on VMID, its source.
- **A feed-forward MIM from GP to G2P slowed the main loop.** In the falling step from code 255 to 10 on gain 2, GP rises 0.14 V in 20 ns while G2P, set for the larger current, stays, so MP2 keeps drawing from XP and XP dips 0.16 V under VMID (1.93 to 1.96 V across MP1 on VDDA 3.6 V). A 0.4 pF MIM from GP to G2P took that to 1.85 V at slow and 1.90 V at fast, but high-range settling at slow went from 0.478 to 0.609 us and the tail ratio from 1.11 to 1.26 (CI run, then a scratch settle run without the MIM), so it came out and the dip stays under the rating.
- **MP2 saw VDDA with OUT at VSS as VDDA ramped in last.** The amplifier holds MP1 on at code 255, the P loop's bias is not yet up and G2P rests near VMID, so XP followed VDDA with OUT at VSS until the loop ran near 2 V: 1.94 V at slow on VDDA 3.6 V. A bypass pfet from XP to OUT with its gate on VCP conducts once XP passes VCP by a threshold and lets OUT follow.

## DAC

- **The bias mirror's copy was 3 to 6% short.** The IREF diode's drain sat at 0.65 V while the cascoded sinks' drains sat at 0.12 to 0.2 V, so IDAC was 0.94 to 0.97 of IREF and full scale was 8 to 15 LSB low. An lvt device on top of the diode, gated by IREF, holds the diode's drain near the sinks' drains; IDAC is now within 1.6% of IREF at every corner.

- **DAC cascodes pulled their common nodes below VSS as VDD came up.** In the stress run at slow the unit sources turn on near VDD = 1.42 V and a 32-unit group's cascodes then turn on together. Their channel charge (about 6.5 pF of gate for a T group with 24 um2 cascodes) was drawn from the common node, which nothing holds once it falls below VSS: T5_COMMON reached -0.65 V, 2.12 V from drain to well. A 3 pF capacitor on that node removed the dip in a scratch run. The cascodes are now W 2 L 3 (same W/L, a quarter of the area), and a DAC-only ramp gives 1.26 V worst at slow and 1.38 V at fast.
- **Supplies up before IREF pulled the line nodes below VSS.** With VDD up and IREF off, each line's node under its cascode rests near the cascode's threshold, about 0.8 V. As IREF arrived, the gate line fell and the units' channels drew part of their charge from that node, which reached -0.34 V at tt and -0.54 V at fast (2.44 V across the unit sources; startup bench with IREF after the later supply, every node saved). An nfet from VDD gated by IDAC now floors each line's node and the reference's, and is off in operation. At fast the dip then moved to the common nodes (-0.18 V, 2.08 V across the switches) as the cascodes turned back on. With the cascodes at W 1 L 1.5 the worst device there is a switch gate at 1.96 V as the code loads, and at W 2 L 3 with the floors the common nodes gave 2.08 V again (stress_iref_late, fast, VDDA 3.6 V).
- **Narrow steering switches took the cascodes' headroom.** With lvt switches of W 1 the cascode was 45.6 mV above saturation with slow devices, 1.7 V and 85 C, against the 50 mV of dac_headroom, because the switch's overdrive sets the common node. The switches are W 4 L 0.35, which gives 235 mV there (dac_cell).

## Logic

- **Synthesis left the flops undriven.** Yosys reported outputs with no driver because the kit cells were unknown to it and their pins had no direction. The generator reads the Liberty file first.
- **Clock buffers were not inserted.** clkbufmap selects library cells only when they are named with a leading `=`; CLK then saw about 75 fF and RST_N 120 fF, with a 1.19 ns clock rise against the flops' 1.5 ns limit. CLK and RST_N each go through a clkbuf_4.
- **Trapezoidal ringing made a flop miss its data.** The first code bench had one wrong sample in 6734, from ringing on a flop's internal nodes. The logic bench runs with Gear integration; loosening reltol, trtol or chgtol to save time broke flops again and was dropped.
- **Inverted drivers crossed late.** A buf/inv pair behind one flop crossed at 0.80 VDD when the true line fell, leaving both pfet switches of a DAC cell off for a moment. Each line and its complement now have their own flop, and the worst crossing is 0.56 VDD.

## Amplifier and bias

- **Start-up with IREF arriving last took 10.3 us at slow.** With both supplies up before IREF, the fold sinks follow IREF through the 200 kOhm gate filter, and OUT crept in behind them for about 3 us after the DAC line had charged (startup bench, IREF ramping in after the later supply). At 100 kOhm it takes 6.4 us, and the tail ratio at fast goes from 1.14 to 1.17 (settle bench, gain 4).
- **MAP passed its rating with both supplies up and IREF missing.** The keepers were gated by VDD alone, so NA floated down to about 0.2 V while MPU held GP half a volt under VDDA: 2.57 V across MAP at tt, 2.51 V at fast, for as long as IREF stayed away (startup bench with IREF after the later supply). A sense on VDD (DET, high while VDD is up and VBNC is not) now turns the keepers on and moves MAPC's gate to VMID in that state. A first sense on IREF itself switched MAPC's gate before the VAP replicas came up, and MAP saw 2.25 V from gate to drain at fast. The sense takes VBNC, which also gates the replicas' sinks. With a W 4 L 8 sink it still flipped after the replicas conducted at the ss_passives_low crossing, and NA rose under MAPC's gate at VMID as VDD woke the amplifier (1.97 V across MAPC, VDDA 3.6 V). At L 2 that gave 1.92 V but 2.00 V as IREF arrived last at the same crossing; the sink now has MSAB's size (W 4 L 0.5) and gives 1.91 V and 1.99 V there, the latter from MP1, which the larger MIM on VBNC below mended. Slowing EN's rise with a 0.2 pF MIM made the slow corner's IREF-late case worse (2.01 V).
- **KN fell below VSS as IREF arrived last.** VBT falls then with VDD up, and MSE's channel (about 4 pF of gate) drew part of its charge from KN: -0.18 V, 1.99 V across MSE at tt. An nfet floor gated by VBT holds KN and is off in operation.
- **The amplifier woke in 0.1 us at slow as IREF arrived last.** At VDD 1.7 V and -40 C, VBT crosses XMBCS's threshold late and VBNC rose 0.7 V in 0.1 us. The fold, the VAP replicas and the class-AB branch came on together, GP fell 0.8 V in 50 ns, and MAPC saw 2.11 V and MP2 2.04 V (VDDA 3.6 V). A 1.8 pF MIM on VBNC made it rise in about 0.6 us, which gave 1.95 V (2.12 V without it). The P loop still overshot at the ss_passives_low crossing: G2P fell to 0.43 V after the wake-up spike and XP dipped to 1.62 V, 1.99 V across MP1. A 3.2 pF MIM (40 x 40 um) makes VBNC rise in 0.5 to 0.8 us and gives 1.93 V there, 1.91 V at slow.
- **NB5 floated up as IREF arrived last.** MB5's drain sits between MB5 and a cascode gated by VBNC, both off until IREF flows, and MB5's forming channel lifted it to 2.07 V at fast. A diode-connected nfet of W 0.42 L 8 caps it at 0.66 V (1.62 V without it, with VBNC's MIM).
- **NSC2 and NSA2 rose to 2.0 V as IREF arrived with VDD down, at fast and -40 C.** Each node sits between a sink gated by IREF and a cascode gated by VBNC, both off then, and carried only junction capacitance; as IREF ramped the node climbed above the cascode's drain (stress bench at the ff_cold crossing, VDDA 3.6 V). A 50 fF MIM on each holds it under 1.85 V there.
- **MKA saw 2.02 V at the end of the last VDDA ramp at fast.** With VDD up and VDDA falling, MP1's gate coupling takes GP and NA about 0.12 V under VSS, and MKA's gate sat on VDD. Its gate (and MKB's) now sits on MKG, which a weak pull-up from VDD and a diode to VMID hold within a threshold of VMID, so it falls with VDDA. A follower from VDD gated by VDDA did the same job but saw 3.6 V from gate to source with VDD down.
- **XMCLS's drain junction saw VCLA kicked 0.13 V over VMID** as VDD came up (1.94 V from drain to well at slow). Its p-well is on VCL, its source, in deep n-well.
- **The Miller capacitor set both slew and crossover too low.** With 2 pF the loop slewed at 7 V/us and crossed over at 1.17 MHz on gain 4 at slow, and high-range settling took 1.20 us. At 0.8 pF it slews at 16 V/us and settles in 0.32 us, with 60 degrees at the worst case (gain 2, 20 pF, fast).
- **The NA and NB keepers set the offset.** Their current into GN's side of the summing branch gave -8.7 mV at OUT (offset bench, tt, no mismatch). Each keeper string now ends in an lvt pfet gated by VDD, off in operation, and the nominal offset is +0.1 mV.
- **MP2 passed its rating in the hold with VDD and IREF gone.** GP held only at VDDA - 0.78 V let MP1 leak, and XP rose to 2.64 V. A GP pull-up that is enabled only while IREF is absent holds XP at 1.79 V (stress bench, slow, VDDA 3.6 V).
- **A pull-up enabled from the VDD-side bias turned on with VDD at 1.0 V**, took GP to VDDA and put 2.52 V on MAP. Its enable now comes from IREF alone.
- **GP at VDDA overstresses MAP** while the bias is off, because MAPC holds NA near VCL + Vth (about 1.24 V). The pull-up stops GP one nfet threshold below VDDA, which keeps GP - NA under 1.88 V.
- **The GP clamp's sense device MPS saw 2.12 V**, because the VCN follower held KP 2.12 V under VDDA. A pfet diode floor puts KP 1.06 to 1.18 V under VDDA.
- **Large diodes in the GP pull-up's enable lagged as IREF came up.** With W 2 L 2 diodes and MPUS at W 4 L 2, NPU1 fell behind NPU2 and put the deep n-well cascode XMPUH at 2.1 V (stress bench, schematic). The diodes are W 0.5 L 0.5 and MPUS W 1 L 0.5, and NPU1 now follows NPU2 down.
- **A long nfet pull-down on the pull-up's gate drew 9 uA at slow** and held it 1 V under VDDA, which gave -8.3 mV of offset. A 1.9 MOhm poly resistor replaced it.
- **The VDDA-side deep n-well cascodes in hensta_bias reached 2.04 V at the end of the VDDA ramp.** lvt pfet diodes above them (XMB4D, XMB5D) removed it.
- **IDAC ran 1.7 % short at slow.** The DAC reference sink's cascode was gated by VBNC while the reference diode's is an lvt device gated by IREF, so the two mirror devices saw different drain voltages. The sink's cascode now copies the diode's; a scratch run of the transfer bench at slow moved function_corners from 3.47 to 0.57 LSB.
- **Larger fold sinks slowed settling.** At four times their area (W 15 L 16 m 16), for offset, settling at slow went from 0.55 to 1.63 us on gain 4 and from 0.36 to 0.94 us on gain 2. They stay at W 15 L 8 m 8.
- **Larger fold cascodes moved the offset.** At four times the area they sat lower on the fold nodes and moved the nominal offset at slow from 0.9 to 3.9 mV at the output. They stay at W 10 L 0.5 m 2.
- **The split tails at L 4 took about 0.8 mV of the input sigma.** With the 16 kOhm degeneration of the time a tail's Vth reached the input about 2.1 times over at slow, by the estimate made then. L 8 halves their gm and doubles their area, which brought their share to about 0.4 mV (0.45 mV in the later split by device, scratch runs at slow). Every VBT device followed the tails to L 8.
- **The longer input pair cost phase margin.** L 1 instead of 0.5 (for offset) cost about 5.6 degrees on gain 2 with 20 pF at fast. The Miller capacitor went from 0.8 to about 1 pF, which gives 56.6 degrees there and 2.1 MHz gain-4 crossover at slow.
- **A longer summing mirror made the loop ring.** At W 20 L 12 (for offset) PD's pole fell, the gain-2 step at fast undershot by 30 mV on the way down and settled in 0.53 us against the 0.5 us limit. Back at L 8 it settles in 0.26 us; W 10 L 8 keeps that pole with half the area (0.21 us), and the two gave the same offset spread (offset bench, 30 samples, slow).
- **The fold sinks kicked IREF in full-scale steps.** While the loop slews, both fold nodes rise by about 25 mV, and the sinks, close to the triode edge, coupled that into IREF (1.7 mV at slow). IDAC followed through the DAC reference sink, so VDAC overshot and then sagged by about 1.5 mV, recovering over a microsecond, and OUT followed it. With the pair's degeneration halved for offset the slew took longer, and the rising gain-4 step at slow left the 5 mV band at 0.91 us (it was 0.44 us before, 1.1 mV inside the band). The fold sinks now take their gate from VBN through a poly resistor, so the kick stays mostly on their own gates, where the fold takes it as common mode. At 200 kOhm IREF moved 0.03 mV and the step settled in 0.49 us (settle bench with internal nodes saved, slow, gain 4), but the sinks lagged IREF by about 2.7 us and start-up with VDDA first took 2.85 us instead of 1.98 us at slow. At 50 kOhm the step settles in 0.465 us and start-up takes 1.99 us at slow. The filter went back to 200 kOhm later, because at 50 kOhm the rest of the kick shortened the rising tail at fast and left the tail ratio at 1.27.
- **Trapezoidal ringing in the stress run.** A flop's internal node showed 2.4 V and a cascode node 3.7 V for single time steps at clock edges and ramps. The power-state benches use Gear integration, which removed both.
- **Sinks pulled GP down with VDD off.** With IREF on and VDD still down, the VAP chain's sink conducted while the summing mirror had no current, so MAP pulled GP down, MP1 turned on and OUT rose to 3.5 V. Every VDDA-side sink in the amplifier now has a VBNC cascode and stops while VDD is down.
- **The GP clamp's comparator node fell to VSS.** Below the 1 mA knee the sink wins and pulled KP, MPS's drain, to VSS (3.6 V across MPS). An nfet from VDDA with its gate at VCN now floors KP at VCN - Vth.
- **The summing-mirror cascode saw VDDA - 1.6 V with VDD down.** With no current the mirror diode idles at VDDA, and the deep n-well cascode under it (gate VMID) had its source near 1.3 V: 2.26 V at tt, VDDA 3.6 V, as VDD came up. Its gate moved to VCN.
- **The output stage's P loop woke up after MP1.** With IBP cascoded from VBNC, the P loop was unbiased until VDD came up, while the amplifier turned MP1 on at the same moment; XP jumped to 3.05 V with OUT at 0 (3.04 V across MP2). IBP's cascode is an lvt device gated by IREF, so the loop is biased whenever IREF flows.
- **The class-AB middle nodes floated.** With the pair off during the ramps, NA was left near 0.5 V with GP at VDDA (2.4 V across MAP). 4 MOhm keepers tie NA and NB to VMID.
- **The fold cascode and the GP clamp's sink cascode passed their rating with VDD held at 1.0 V.** A deep n-well cascode gated by VCN, carrying only leakage, leaves its source 0.15 to 0.3 V under VCN, so the plain nfet under it (MC1, MSCB) saw 2.06 V (slow) to 2.19 V (tt) from drain to well at VDDA 3.6 V. A second deep n-well cascode gated by VMID under each one keeps that node below VMID: MC1 now sees 1.51 V and MSCB 1.61 V (stress bench, slow, VDDA 3.6 V).
- **MAP passed its rating whenever VDD was down.** GN is held near VSS then, so MAPC (gate VCL) held NA near VCL + Vth, 0.84 V at fast, while GP sat a threshold below VDDA: 2.39 V with IREF on and 2.38 V in the hold at fast. MAPC's gate now moves to VMID while VDD is down, through an nfet switch to VCL and an lvt pfet to VMID, both gated by VDD.
- **The VAN source's cascode on VCP let NSB fall.** With IBA off, NSB fell to 1.4 V and MSB reached 2.2 V (stress bench, first cut, schematic). The cascode is an lvt pfet gated by VMID, whose source stays above VMID with IBA off, so MSB keeps under 1.8 V while VAN is low.
- **NSB floated down with IBA off at fast and 85 C**, to 1.37 V, and MSB saw 2.23 V as IREF came up with VDD at 0. A deep n-well nfet from VDDA gated by VCN floors it, as the P loop's tail is floored.
- **A filter on VAP to slow the wake-up made MAP worse.** With 1 pF from VAP to VDDA, GP still fell through MAN and MANC, and MAP saw 2.38 V while MP2 reached 2.54 V. A keeper that pre-biased PD helped MP2 (2.30 V) but its current, copied into GP, gave MAP 2.35 V. Both were dropped.

- **Fold nodes never saw the pair.** The first operating point showed both pair sources at VDD. The pair drains had been named apart from the fold nodes, so nothing connected them. Fixed in the netlist.
- **Well diodes leaked microamps.** The deep n-well junction diodes (parasitic pw2dn model) added with an area in um2 leaked 2.8 uA into the cascode node under the summing mirror at tt, which showed as a 56 mV input error. Under this kit's scale the model reads the area in m2. The diodes came out of the schematics; extraction will add the real junctions.
- **Diode clamps loaded the class-AB nodes.** GP and GN clamps built as matched diodes with ten-times devices conducted 2 uA at 150 uA of output current, because MP1 runs in moderate inversion where 4 times the current is only 140 mV of gate voltage. That gave 100 mV of input error. The clamps became current comparators (a 1/100 replica against a fixed sink) that turn a single device hard on only past 1 mA.
- **Input pair in triode at the fast corner.** At code 10 and the fast corner the lvt pair's sources sat 15 mV above the fold nodes, and the transfer was 48 mV low at the output. The pair's wells went from their sources to VDD, so the body effect lifts the sources near 0 V input and has almost vanished near 0.65 V, where the slow corner needs the headroom. The fold sinks also got W/L of 15 so that the fold nodes sit near 0.17 V.
- **Bias could rest at zero current.** The tail line's sink was cascoded by VBNC, which is made from the tail line. Its sink is now a plain L = 8 um mirror.
- **Reference diode needed VDD.** A cascoded IREF diode took its cascode gate from VDD, so IREF had no path before VDD came up. The diode is now a plain nfet.

## Layout core

- **The poly keepers extracted as generic poly resistors.** The GDS was written after Magic's DRC run, which leaves Magic in its DRC output style, and that style writes no RPM implant. Without RPM the extraction of the read-back GDS saw sky130_fd_pr__res_generic_po, and LVS failed. The script writes the GDS before it runs DRC.
- **Bent resistors came out 4 % long.** Each bend of a folded res_high_po adds about one pitch of length in the extraction (1041.8 um for 1000 um drawn in 50 legs), beyond LVS's allowance. The legs are shortened by one pitch per bend.
- **Risers from the two rows clashed in the channel.** With one track a net, a riser going up from the lower row and one coming down from the upper row met on metal3 wherever the lower one's track lay above the upper one's; no shift of the upper row cleared all of them. The channel now has a lower band for the lower row and an upper band for the upper row, with a jumper for each net that has pins in both.

## Model

- **The model's tanh slew limit was too soft.** A tanh knee spreads over about two slew-rate widths of error, so on the full-scale step the model moved at 9.70 V/us between 20 and 80 % with slew_rate at the block run's 10.98 V/us (model bench, slow). Its settling came out 8.6 % longer than the transistors' at tt and 7.6 % at slow. The knee is now x / (1 + x^8)^(1/8), which moves at 10.6 V/us there, and the same model decks gave 3.7 % and 3.4 % in scratch runs.
- **The loop at code 10 made the model's falling step 22 % slow at fast.** The gain-4 crossover is 2.78 MHz at code 10 but 3.10 MHz at code 14 and 3.33 MHz from code 32 up (scratch Tian runs, fast), because MN1 and MN2 leave triode within a few codes. The transistors' falling step follows the faster loop until its last few millivolts. With the sharp knee the model was still 14.8 % slow there. Each direction now takes its loop 4 codes (8 bands of 5 mV) inside its final code, where its tail begins.
- **An operating point from zero fails far past the slew knee.** There the model's Jacobian vanishes and Newton cannot move: with fc at 20 MHz and slew_rate at 5 V/us dynamic gmin stepping failed. The model bench starts its transient from zero (uic), and the model reaches code 10 long before the first measured edge. A static run of the model should move its code from a solved point.
