Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and again later
from the plan and the specification alone. Each row below is a fault that held for the plan,
with the case that shows it, what the design does about it and the bench or recorded run that
covers it. Figures name their run; all are schematic simulations unless a row says otherwise.

The locked stress row is not met and is out of reach for the kit's standard cells: simulated from
their extracted layouts, the logic's kit cells reach 2.17 to 2.21 V in the last whole CI run, and
three recorded attempts (below) leave them over 1.98 V at tt and fast. Every other device is held
to 1.98 V by the project rows stress_own and stress_iref_late (the state with both supplies up
before IREF), met at every corner and both VDDA levels in the last whole CI run, and at the six
crossings in runs outside CI (doc/crossings.md). signoff/pending lists the locked row and findings 31 and 32,
which are not built yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 24 9 25 20

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - MP2's following rule guarded its gate-drain voltage but not its source-gate voltage
     - Slow, VDDA 3.0 V, code 255 on gain 4: gate at OUT - 1.88 V, XP at OUT + 0.2 V, 2.08 V
       across MP2's gate and source
     - blocks stress
     - A following clamp of two deep n-well nfets in series, each with its p-well on its own
       source, holds G2P at least about two thresholds below OUT (it engages at 1.31 to 1.45 V
       at slow and 1.02 to 1.19 V at fast, single-device DC runs). MP2 is W/L 240 and drops
       0.06 V at 525 uA at slow. The N side mirrors it with two lvt pfets.
     - stress bench (steps 10 to 255 on both ranges, both VDDA levels); output_step and
       output_windows benches, recorded runs at tt, slow and fast
   * - 2
     - XP leaves its 160 mV window as MP2's current changes at OUT = 0
     - Fast, VDDA 3.6 V, code 0 then 255: MP2 from 5 to 200 uA moves XP by 0.38 V
     - blocks stress
     - Replica stacks at a quarter of the main stack carry copies of MP1's and MN1's currents
       from VDDA; a local loop on each holds the replica's middle node at VMID by driving the
       shared cascode gate
     - output_step (XP - VMID within 14 mV once OUT is 0.3 V below VMID, driven run);
       stress bench
   * - 3
     - MN2 was protected only up to OUT = 2.6 V
     - VDDA 3.6 V, IREF on, VDD ramping: GP at its clamp, OUT at 3.5 V, MN2 at 2.2 V
     - blocks stress
     - Both following clamps work for OUT anywhere from 0 to VDDA; every VDDA-side sink of the
       amplifier stops while VDD is down, so IREF alone no longer turns MP1 on
     - stress bench: IREF before VDD, VDD held at 1.0 V for 5 us
   * - 4
     - VMID is a high-impedance node that carries replica current and coupled charge
     - Fast: 2.5 uA of replica current moves VMID 175 mV
     - blocks stress
     - Ladder of 50 uA or more at every corner with MIM on each tap; the replicas take their
       current from VDDA and VMID is used only as a gate voltage and as the end of keepers
     - stress bench prints vmid_error_mv, held by the project row vmid_tracking (50 mV)
   * - 5
     - Nothing holds XP with VDD and IREF gone
     - Fast, code 0, VDD ramping down: XP drifts about 92 mV a decade of leakage imbalance
     - costs margin
     - 4 MOhm res_high_po keepers from XP and XN to VMID, 1 MOhm from each replica node to its
       main node, and from each cascode gate to VMID
     - stress bench: VDD and IREF ramp down and a 50 us hold follows
   * - 6
     - The input pair has no tail headroom at slow for the overdrive a 10 V/us slew would need
     - Slow, inputs at 0.65 V: the common source at 1.54 V leaves the tail 0.16 V
     - blocks settling at slow
     - The pair runs near weak inversion and the slew rate comes from split tails with a 16 kOhm
       degeneration resistor between the sources; the pair's well on VDD lifts the sources near
       0 V input and leaves the tails 0.45 V at 0.65 V input at slow
     - amplifier operating point at 25 mV and 0.65 V at tt, slow and fast (recorded run);
       settle bench at slow
   * - 7
     - Fold sinks smaller than the tail starve stage 1 in a full-scale step
     - Any corner, 10 to 255: slewing falls to 3 to 5 V/us
     - blocks settling
     - Each fold sink carries 30 uA, 1.25 times the 24 uA tail
     - settle bench at every corner
   * - 8
     - A pfet_01v8 steering switch, not VDAC, sets the DAC cell's common node
     - Slow, VDD 1.7 V: the common node at 1.16 to 1.36 V leaves the source and cascode too little
     - costs margin
     - pfet_01v8_lvt steering pairs; the line cascode's gate is at VSS, which leaves the unit
       sources 0.36 V or more at every corner
     - dac_cell bench: every unit source and cascode 145 mV or more above saturation at tt,
       slow and fast (recorded run)
   * - 9
     - At the plan's pole floors, gain 2 misses low-range settling and barely holds 45 degrees
     - Gain 2, 20 pF, 5 MHz output pole: 47 to 52 degrees, 0.51 to 0.56 us
     - blocks settle_low
     - gm of MP1 and MN1 above 1.0 mS at quiescent (output pole 17 to 21 MHz at 20 pF); lead
       capacitor across the upper half of the divider
     - stability bench at gain 2 and 4, 5 and 20 pF, every corner; settle bench at gain 2
   * - 10
     - The offset budget counted the pair's sigma per device
     - A design exactly on the old budget fails the 30-sample estimate for a quarter of seeds
     - blocks offset
     - Pair devices of 240 um2 each; fold sinks of 960 um2 and the summing mirror at L = 8 um.
       Every finger group carries its whole area in the kit's mismatch parameter
     - offset bench, 30 samples at tt; `make mc-sweep`, 200 samples at tt, mean plus three
       sigma 15.4 mV (doc/mc_sweep.md)
   * - 11
     - A 16 um2 unit gives more than 1% unit sigma
     - 0.25 V overdrive: 1.17% at typical, about 1.5% at -40 C
     - costs margin on DNL
     - Unit source of 25 um2 (W 2.5, L 10), each its own instance; one cascode a line on the
       line's joined unit drains
     - dnl bench: 64 units at slow give 1.13 and 1.20 % (two seeds), and 200 model instances
       a 99th-percentile DNL of 0.28 and 0.31 LSB against the 0.5 LSB row (CI run)
   * - 12
     - The high-range settling split was wrong
     - Slewing hands over at about 1 V, so 0.14 us slewing and 0.57 us linear at typical
     - minor
     - Split restated per corner in the plan
     - settle bench at gain 4 at every corner
   * - 13
     - The CPU budget undercounted samples and faults
     - 30 offset samples were priced like settling runs; fault reruns were not counted
     - costs the 30-minute CI aim
     - The offset bench holds the switch lines with static kit drivers (about 3 s a sample);
       heavy benches use KLU
     - one whole CI run on 8 cores, 18.9 minutes with every bench, the model, the flow and the
       planted faults, recorded in the README

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 24 9 25 20

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A wrong decoder or swapped bit lines in the transistor circuit passed every row
     - T3 decoded as T4 puts codes 96 to 127 32 LSB low; B0 swapped with B2 passes the seven
       transfer codes
     - blocks function
     - The logic's kit-cell netlist is generated from the RTL, and the transfer bench also clocks
       codes that differ in one line only (B0 to B4 from code 16, T1 to T7 in steps of 32)
     - project row line_weights (each line within 0.5 LSB of its weight, whole circuit, every
       corner); logic_codes bench runs all 256 codes, both ranges and a reset through the
       transistor netlist; dac_lines bench checks each line of the DAC alone; the Icarus logic
       bench checks all codes on both ranges, and its planted fault (T3 decoded as T4) gives 512
       failures
   * - R2
     - The stability of the replica loops was never shown
     - A replica loop stable at the currents of codes 10 and 255 could oscillate at code 160
     - blocks function and stress
     - Each replica loop has its own compensation capacitor on the cascode gate and the replica
       pole is kept above 60 MHz at 5 uA by the ratio of 4
     - output_loops bench: loop gain of each replica loop from 5 uA to 600 uA at every corner,
       held by the row replica_phase_margin (45 degrees) of the drawn core's configuration,
       on its extracted layout

Review of the first cut
-----------------------

The landed first cut was read netlist by netlist and its settling waveform at slow examined.
Figures below are from `signoff sim` runs of signoff/hensta.toml with the output stage simulated
from its extracted layout, unless a row says schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 18 24 9 25 20

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The loop was over-compensated
     - 78 to 89 degrees everywhere, 1.17 MHz gain-4 crossover at slow, settle_high 1.20 us
     - blocks settle_high
     - Miller capacitor from 2 pF to about 1 pF, then about 1.5 pF when the pair's degeneration
       was halved for offset. The gain-4 crossover at slow is 2.38 MHz, short of the plan's
       2.5 MHz, which would cost phase at the worst case; the worst case is 64.3 degrees (fast,
       gain 2, 20 pF)
     - stability bench at every corner (crossover printed as ugf_mhz); settle bench, 0.488 us on
       gain 4 at slow
   * - 15
     - The output stage lost its gain at the top of the high range
     - Slow, step 10 to 255: rising tail 0.29 us against 0.13 us falling
     - blocks settle_high
     - The wider loop took the rising tail at slow from 0.29 us to 0.06 us, within 2 % of the
       falling one there. At fast the falling tail toward code 10 became the longer, because at
       code 10 on gain 4 (OUT near 0.1 V) MN1 and MN2 share 0.1 V and sit in triode, and the loop
       gain at fast falls to 43.5 dB with a 2.57 MHz crossover, against 62.8 dB and 3.30 MHz at
       code 255 (scratch stability runs at those codes, extracted core). The fold-sink filter at
       200 kOhm brought the ratio at fast to 1.14 (see the record of the tail ratio below)
     - settle bench prints both tails; project row settle_tails (at most 1.25)
   * - 16
     - The following clamps' wells sat on XP and XN
     - XMPF and XMNF with their wells on the cascodes' sources
     - breaks the well rule
     - Two-device clamps, every device's well on its own source
     - LVS of the drawn core (every body terminal compared); stress bench
   * - 17
     - The NA and NB keepers set the systematic offset
     - -8.7 mV at OUT at tt with no mismatch
     - blocks offset
     - Each keeper string ends in an lvt pfet gated by VDD, off in operation: +0.1 mV
     - offset row at tt; project row offset_corners at slow and fast
   * - 18
     - The plan's single-device clamp engaged too close to OUT
     - Slow, VDDA 3.0 V, code 255: OUT stops near 2.5 V
     - blocks function
     - The two-device clamp engages near two thresholds; OUT reaches 2.889 V at 525 uA
       (output_windows, slow, schematic), and code 255 settles at 2.602 V on gain 4 at slow
       (ideal 2.590 V)
     - settle and transfer benches at slow (code 255 on gain 4)
   * - 19
     - The keepers' area was undercounted
     - 26 poly segments of 0.35 x 1000 um, about 0.044 mm2
     - costs area
     - Keepers switched off in operation; four segments remain on G2P and G2N and two on each of
       NA and NB. The drawn core is 0.026 mm2 (signoff's area figure)
     - drawn core's configuration (area_um2)
   * - 20
     - The CI projection assumed 8 busy cores
     - 112 CPU minutes took 24 minutes
     - costs the CI aim
     - Wall time per bench recorded from the whole run; the two configurations run side by side.
       The replica loop bench ramps its gates in time instead of a DC sweep, the largest steps
       are wider where no figure moved, the DAC has one cascode a line and the logic's bench
       runs in two halves. The last whole run took 20.4 minutes, against 31.5 before; the
       project rows' runs start after the locked ones and set its end
     - README table of wall time per bench
   * - 21
     - Kit-cell internal nodes of the logic pass the rating in the stress run
     - nor3_1 stack nodes at 2.16 V (slow) to 2.35 V (tt, fast) as three inputs rise together
     - blocks stress
     - None yet. A bench of that one cell shows the two stack nodes float when all three pfets
       turn off, and the rising gates lift them 0.45 to 0.55 V over VDD. Giving the cell's
       transistors the junctions of a Magic extraction of the cell leaves 2.2 to 2.3 V, so the
       missing diffusion areas of the kit netlist do not explain it
     - stress bench, logic nodes kept in the figure; recorded one-cell runs (below)
   * - 22
     - Margins of met rows were thin
     - function_corners 3.47 of 4 LSB and settle_low 0.44 of 0.5 us at slow
     - costs margin
     - IDAC's copy fixed in the bias (function_corners 1.81 LSB, worst at fast); settle_low
       0.234 us. The offset (14.6 mV at tt, 16.9 mV at slow) and the replica loops on the
       extracted layout (59.0 degrees at fast) were thin and now have their margin (sections
       below)
     - crossings recorded in doc/crossings.md


Review after the core was drawn
-------------------------------

Once every part of the specification was built, the landed design was read again (the output
stage and amplifier netlists, the stress record, the slow-corner wake-up waveform and the
benches), the stress bench was run at tt with every kit cell from its extracted layout, and
`make sim` was tried on a fresh clone. Figures below are from `signoff sim` runs with the output
stage simulated from its extracted layout, unless a row says otherwise; the stress record at the
end gives each run.

.. list-table::
   :header-rows: 1
   :widths: 4 18 24 9 25 20

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - A replica loop that can't regulate parks its cascode gate far from its working level
     - Slow, VDDA 3.6 V, VDD passing 1.13 V: G2P parked at 1.56 V against about 0.72 V working,
       XP 2.49 V with OUT at 0
     - blocks stress
     - A pilot of about 0.5 uA from IBP into XPR, so the P loop regulates with MP1 off and holds
       G2P at MP2's conduction edge (0.86 V at slow); the pilot's gate is switched to VDDA by
       IREF_ON, the amplifier's IREF sense, so it stops with IREF itself. The wake-up peak fell
       to 1.86 V or less at every corner (last CI run)
     - stress bench at every corner and both VDDA levels; project row stress_own
   * - 24
     - A slower driver was no cure
     - GP already fell more slowly than the loop could move G2P; the loop saw no error until
       MP1R conducted
     - blocks stress
     - With the pilot the loop sees XPR move as soon as MP1 conducts; the driver is unchanged
     - as 23
   * - 25
     - The N side at the gain change was no idle side
     - Slow, VDDA 3.6 V, code 255, gain 2 to 4: G2N at OUT + 1.45 V, then 2.96 V as OUT crossed
       VMID; XN 2.05 V across MN1
     - blocks stress
     - A G2N ceiling: a wide lvt follower in the N loop's pull-up (XMNCE) whose gate sits two
       diodes above XPR (XMNCL, and XMNCM at MN2's density), slowed by a 0.2 pF MIM. XPR is at
       VMID while OUT is low and rises with OUT above VMID, so the ceiling parks G2N about 0.06 V
       over its working level and leaves the running loop alone. XN peaks at 1.83 V there (last
       CI run)
     - stress bench range change at code 255, slow; output_loops (59.6 degrees at fast with the
       ceiling)
   * - 26
     - A pilot switched on at IREF's arrival turns the side on before its gate arrives
     - Slow, 3.6 V, IREF at 15 us with VDD at 0: 1.99 V with the recorded pilot
     - blocks stress
     - The pilot goes into XPR only, where the loop sees it, and its switch is on its gate, so no
       node is left to dump charge into XPR. XPR peaks at 1.88 V at every corner as IREF arrives (last CI run).
       No filter, so the area cost is the ceiling's and the pilot's devices: the drawn core went
       from 26,150 to 31,401 um2 (signoff's area figure)
     - stress bench IREF-before-VDD case; area figure of hensta_output
   * - 27
     - VDDA arriving last lets the driver turn MP1 on before the loop runs
     - Slow, VDD up, code 255, VDDA ramping: MP2 1.94 V (1.91 V on 3.0 V)
     - costs margin
     - A bypass pfet from XP to OUT gated by VCP (XMP2B) starts once XP passes VCP by a
       threshold, so OUT follows XP until the loop runs; off in operation. Under 1.83 V (last CI
       run)
     - stress bench VDDA-last ramp
   * - 28
     - The kit cells' internal nodes stay over the rating with their junctions
     - tt, VDDA 3.6 V: 2.26 V with extracted kit cells
     - blocks the locked stress row
     - Kit cells simulated from their extracted layouts in every bench; the locked stress row
       keeps every device, the project row stress_own holds the rest; three recorded attempts
       (below)
     - stress bench with extracted kit cells; project row stress_own
   * - 29
     - The start-up row could pass on an output that never comes up
     - An output stuck at 0 V or at a rail gave 0 us
     - blocks the start-up row's meaning
     - The start-up figure counts only if OUT ends within 4 LSB of code 128's ideal level; a
       start-up case with IREF arriving after the later supply, timed from IREF (project row
       startup_iref_late)
     - pytest cases of stuck and wrong outputs; startup bench
   * - 30
     - The IREF interface was not stated
     - A fixed 10 uA would move full scale by +24 LSB at slow and -28 LSB at fast
     - blocks function_corners for a user who feeds a fixed current
     - Datasheet pin table and README give the interface: 1.2 V across a res_high_po of W 1 um and
       L 368.25 um, the DAC load's width and model. The benches' resistor was 366 um long
       (0.55 % too much current); it now matches the DAC benches
     - datasheet; transfer bench; a scratch dac_lines run with a fixed 10 uA
   * - 31
     - res_high_po at W 1 um can't be drawn
     - The kit's generator draws 0.35, 0.69, 1.41, 2.85 and 5.73 um only
     - blocks drawing the other blocks
     - Not done yet: the resistors move to a drawable width with the whole macro
     - none yet
   * - 32
     - Block benches put ideal sources where blocks should be
     - dac_cell and dnl take IDAC from an ideal source; output_loops drives its gates ideally
     - costs margin
     - Not done yet
     - none yet
   * - 33
     - `make sim` failed on a fresh clone
     - "there is no file build/gds/hensta_output.gds"
     - blocks the README's promise
     - `make sim` builds the layout it simulates
     - CI runs `make sim CODE=128` on the clean clone
   * - 34
     - Generated views were not compared, and the routed logic was not the simulated logic
     - No [[rebuilt]] view; the flow's netlist had drive-1 flops and no RST_N buffer
     - costs margin
     - The logic netlist and the bench stimulus are rebuilt into build/views by `make test` and
       listed as [[rebuilt]] views; the flow routes the generator's netlist and the SPICE is the
       routed netlist
     - signoff's rebuilt check; logic_codes on that netlist
   * - 35
     - Both supplies up before IREF is a power state the stress bench never entered
     - tt, VDDA 3.3 V: NA floats near 0.2 V under GP at VDDA - 0.5 V, so MAP holds 2.57 V for as
       long as IREF stays away; as IREF arrives the DAC's line nodes go 0.54 V below VSS at fast
       (2.44 V) and the amplifier wakes in 0.1 us at slow (2.12 V)
     - blocks stress
     - A bias sense on VDD turns the middle-node keepers on and parks MAPC's gate at VMID while
       VBNC is missing; floors on the DAC's line nodes and on KN, smaller DAC cascodes, a ceiling
       on NB5 and a MIM on VBNC (record below)
     - stress_iref_late bench and project row at every corner and both VDDA levels
   * - 36
     - Datasheet allowed unsafe ramps and IREF orders
     - Fast ramps, IREF back under VDDA, late IREF ramps faster or slower than 1 us exceed 1.98 V
     - misleads users
     - 10 us ramps; IREF down after VDD, back after VDDA, late over 1 us
     - no bench runs them

Kit-cell internal nodes, recorded run
-------------------------------------

The stress run names the nor3_1 that decodes T1_B (its stack nodes between the three series
pfets). A scratch bench of that cell, driven from CODE5 to CODE7 through buf_2 cells with their
decode fan-out and a dfstp_2 load, gave the largest stack-node voltage and drain-source voltage
of the pfet below it (input edges 0.24 to 0.42 ns at slow, 0.17 to 0.30 ns at fast):

.. list-table::
   :header-rows: 1

   * - Corner
     - Kit netlist, no junctions
     - Junction areas and perimeters from a Magic extraction of the cell
     - Full Magic extraction with wiring
   * - slow
     - 2.164 V / 2.157 V
     - 2.248 V / 2.216 V
     - 2.229 V / 2.201 V
   * - tt
     - 2.349 V / 2.338 V
     - 2.312 V / 2.288 V
     - 2.303 V / 2.280 V
   * - fast
     - 2.346 V / 2.311 V
     - 2.310 V / 2.274 V
     - 2.307 V / 2.271 V

Adding 5 fF from each stack node to VPWR held it at 1.874 V at slow, and slowing the input edges
to 3.5 ns brought it only to 2.07 V. The junctions that the extraction adds are far smaller than
5 fF, so the extracted logic will not settle this case by itself.

Stress row, recorded attempts
-----------------------------

Each attempt below is a whole-circuit stress run (both supply orders, IREF before VDD with VDD
held at 1.0 V, ramps down, the 50 us hold, steps and range changes), at VDDA 3.6 V unless named.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Design
     - Figure
     - What set it
   * - 1
     - first cut (schematic)
     - 2.62 V at slow (2.16 to 2.62 V over six runs)
     - MP2 in the hold with VDD and IREF gone (GP floating); the amplifier's VAN source and MAP
       as VDD ramps with IREF on; the DAC cascodes as VDD comes up; MPS in steps; logic cells
   * - 2
     - GP pull-up for the hold, MPS floor, VAN cascode on VMID, small DAC cascodes, switched
       output keepers and two-device clamps (schematic core)
     - 2.16 V at slow, 2.38 V at fast
     - at slow the logic's nor3 stack nodes; at fast MAP gate to drain as VDDA starts to fall,
       MSCB and MC1 drain to well with VDD at 1.0 V, MSB as IREF comes up with VDD at 0
   * - 3
     - the above with the core drawn and extracted, the P loop's tail floor and an lvt bias
       sense, and the amplifier's offset changes
     - 2.46 V at slow (2.31 to 2.46 V over six runs)
     - MP2 as the amplifier wakes up with VDD (GP falls 0.4 V in 100 ns and G2P cannot follow
       with the few microamps the P loop sinks); the logic's nor3 stack nodes (2.16 to 2.33 V);
       MC1 and MSCB with VDD at 1.0 V; MAP at fast

Replica loop phase margin, recorded attempts
--------------------------------------------

The row replica_phase_margin was met with 45.3 degrees at fast (output_loops, extracted core),
always on the N loop at 5 uA. We hold a row closed only with 15 % to spare, which is 51.75
degrees. At 5 uA and fast the loop's phase at its 10.35 MHz crossover splits into 88.4 degrees
from the compensation node G2N, 28.0 from the follower MN2R into XNR and 18.4 from the OTA's
mirror and cascode nodes (scratch AC runs on the extracted core, dead copy of the bench). MN2R
carries 1.0 uA there and has 19.9 uS. XNR shows 28 uS and 0.32 pF with G2N held, a pole near
14 MHz. Without its wiring XNR has 0.16 pF, and without the OUT-gated keeper XMKXNR it has
0.18 pF: that device is on while OUT is high and hangs kxnr (0.10 pF of wiring and a 30 fF MIM)
on XNR. The OTA's gm at DC is 44 uS, as two 2.45 uA halves in moderate inversion give. The P
loop's replica node has no such load and keeps 64 degrees at 5 uA.

Each attempt below is an output_loops run on the extracted core unless it says scratch (the same
run's netlist, edited, N loop only); stress figures are whole-circuit stress runs at slow with
VDDA 3.6 V.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Design
     - N loop, worst phase margin
     - Other effects
   * - 0
     - as landed
     - 45.3 degrees at fast (5 uA)
     - stress 2.4615 V (MP2); MN1 2.067 V, MP1 2.140 V
   * - 1
     - 0.1 to 0.8 pF from G2N to XNR, ideal (scratch, fast)
     - 49.5, 53.4, 59.9, 61.6 and 62.9 degrees
     - high-current crossover kept near 12.6 MHz
   * - 2
     - XCFN, a 24 x 10 um MIM from G2N to XNR
     - 60.7 at fast, 62.3 at tt, 65.9 at slow
     - MN1 2.273 V: on the range change at code 255 XNR lifts G2N and XN follows OUT to 2.27 V;
       dropped
   * - 3
     - G2N capacitance doubled alone, or XMKXNR at L 4 or L 8 alone (scratch, fast)
     - 52.1; 51.8 and 53.0 degrees
     - too little margin to keep after extraction
   * - 4
     - XCGN 20 x 10 um and XMKXNR at L 8 (landed)
     - 58.9 at fast, 60.2 at tt, 61.3 at slow, all at 5 uA; P loop 63.8 or more
     - stress 2.4606 V (MP2 2.461 V, MN1 2.061 V); see below

At fast and 5 uA the landed design crosses at 8.2 MHz with 88.2 degrees from G2N, 17.9 from the
follower and 15.0 from the OTA, and XNR shows 31 uS and 0.25 pF near crossover. The N loop's
crossover at 600 uA fell from 12.9 to 9.6 MHz at fast. A scratch transient of the range change
at slow (the extracted core with the recorded GP, GN and OUT) gives XN peaks of 2.064 V before and
2.060 V after the change. The drawn core is now 26,150 um2 (signoff's area figure), and `signoff
run` on its configuration passes with the layout fault caught. The whole circuit settles in
0.230 us (settle_high) and 0.205 us (settle_low) at fast and in 0.437 and 0.204 us at slow, and
its worst phase margin at fast is 60.9 degrees (gain 2, 20 pF).

Not every output-stage device kept its stress figure. MP1 and MP1R went from 2.140 and 2.123 V to
2.155 and 2.139 V at 10.9 us, as VDDA ramps with the bias absent. The keepers then hold XP through
the bias-sense line KR, and the wider core lengthens KR's channel tracks, which raise its
coupling by about 4 fF. Putting back either the old capacitor or the old keeper length in the new
extraction left 2.155 V, and a 10 x 20 um capacitor that keeps the old width gave 2.152 V (scratch
runs of the first 12 us). Devices under the rating also rose: MN2 and MN2R from 1.638 to 1.693 V
(gate to drain, falling step at 48 us), XMKXN and XMNFA from 1.228 to 1.389 V (161.5 us, VDDA
ramping up with VDD present) and XMNFB from 0.816 to 0.843 V.

Offset margin, recorded attempts
--------------------------------

The offset row (30 fixed-seed samples at tt) and the project's offset_corners row (the same
samples at slow and fast) count as closed only at 15 % margin, so we aim for 21.25 mV or less at
every corner. The first cut's input-referred sigma was about 2.1 mV against the 1.35 mV planned.

We split it by device before changing anything. A scratch copy of the amplifier with 1 mV in
series with each gate gave the shift at the input (code 16, slow, no mismatch), and 60 copies of
each device at its own operating point gave the sigma of its gate voltage under the kit's
mismatch models (slow). Each row below is the pair of devices together.

.. list-table::
   :header-rows: 1

   * - Devices
     - Gate sigma
     - Shift at the input, 16 kOhm
     - Sigma at the input, 16 kOhm
     - Shift at the input, 8 kOhm
     - Sigma at the input, 8 kOhm
   * - pair M1, M2
     - 0.49 mV
     - 1.00
     - 0.69 mV
     - 1.00
     - 0.69 mV
   * - tails MT1, MT2
     - 0.20 mV
     - 1.60
     - 0.45 mV
     - 0.84
     - 0.24 mV
   * - fold sinks MF1, MF2
     - 0.107 mV
     - 6.72
     - 1.02 mV
     - 4.43
     - 0.67 mV
   * - fold cascodes MC1, MC2
     - 1.16 mV
     - 0.28
     - 0.46 mV
     - 0.19
     - 0.31 mV
   * - summing mirror MPD, MPO
     - 0.52 mV
     - 1.25
     - 0.92 mV
     - 0.82
     - 0.60 mV
   * - total
     -
     -
     - 1.67 mV (6.7 mV at OUT)
     -
     - 1.20 mV (4.8 mV at OUT)

The fold nodes sit at 0.13 V at slow with the sinks 37 mV above their saturation voltage, and
the summing mirror's drain has about 0.15 V to spare above its cascode at VDDA 3.0 V, so neither
had room for a degeneration resistor. The lever left was the pair's own degeneration. Every term
but the pair's is referred through the pair's effective gm, and the tails' through half the
degeneration resistor, so halving it cuts them by about 1.5 and 2. The Miller capacitor grows
with the gm to hold the crossover, and the slew rate falls from about 16 to 12 V/us at slow.
Settling had room for that. The fixed draws give about 1.25 times the estimate in both designs
(8.34 against 6.7 mV, 5.91 against 4.8 mV).

Figures are from `signoff sim` runs with hensta_output simulated from its extracted layout.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Design
     - Offset, mean plus three sigma
     - Other rows
   * - 1
     - first cut: degeneration about 16 kOhm, Miller capacitor about 1 pF
     - 25.8 mV at slow (mean 0.75 mV, sigma 8.34 mV), rerun here
     - settle_high 0.437 us at slow, phase margin 60.9 degrees at fast (gain 2, 20 pF), from
       the last whole run
   * - 2
     - degeneration about 8 kOhm, Miller capacitor about 1.5 pF
     - 18.2 mV at slow (sigma 5.92 mV)
     - settle_high 0.912 us at slow, below the 1 us limit but far outside the 15 % margin. A
       scratch settle run with internal nodes saved showed the fold sinks kicking IREF (see
       the design failures), which attempt 1 also had, 1.1 mV inside the band
   * - 3
     - attempt 2 with the fold sinks' gates behind a 200 kOhm resistor from VBN
     - 18.1 mV at slow (mean 0.41 mV, sigma 5.91 mV), 16.0 mV at tt (sigma 5.25 mV),
       14.6 mV at fast (sigma 4.82 mV)
     - settle_high 0.489 us at slow and 0.279 us at fast; settle_low 0.241 us at slow and
       0.190 us at fast; settle_low_hot_low_supply 0.193 us (fast, VDD 1.7 V, VDDA 3.0 V); settle_tails 1.035 at slow and
       1.141 at fast; phase margin 64.4 degrees at fast (gain 2, 20 pF), 76.1 degrees at slow,
       gain-4 crossover 2.39 MHz at slow; function_corners 1.43 LSB at slow; dac_headroom
       199 mV at slow; startup 2.34 us at tt. Stress at slow, VDDA 3.6 V: 2.466 V on MP2
       against 2.462 V in a rerun of attempt 1, with MC1 and MSCB unchanged at 2.060 and
       2.052 V. Amplifier devices further below the rating rise by up to 62 mV, because IREF
       now comes up faster with VDD down (MSC 1.609 to 1.665 V) and the fold sinks' gates sit
       26 mV above IREF as VDD wakes the amplifier (MPD 1.652 to 1.689 V). Start-up at slow
       with VDDA first 2.85 us
   * - 4
     - attempt 3 with a 50 kOhm resistor, so that the sinks follow IREF within about 0.6 us
     - 18.1 mV at slow, the same samples as attempt 3 (the resistor carries no current at
       rest, so tt and fast were not rerun)
     - settle_high 0.465 us at slow and 0.271 us at fast; settle_low 0.234 us at slow and
       0.192 us at fast; settle_low_hot_low_supply 0.194 us; settle_tails 1.197 at slow and
       1.269 at fast; startup 1.99 us at slow (1.98 us with VDDA first). Stress at slow, VDDA
       3.6 V: 2.474 V on MP2, 12 mV above attempt 1, with MC1 and MSCB unchanged and MPD back
       at 1.651 V. The devices that IREF's faster rise with VDD down sets rise by up to 81 mV
       (MPUN 1.477 to 1.558 V, MSC 1.609 to 1.676 V), all below 1.7 V. Stability, transfer
       and dac_cell were not rerun, since the resistor moves no operating point

Attempt 4 became the design, and its fold-sink filter later went back to attempt 3's 200 kOhm
for the tail ratio (see the record of the tail ratio at the end). The offset meets the 15 %
margin at every corner. What it costs is in
the stress run: none of the amplifier's devices over the rating moved, but several below it did,
and the row's worst figure rose by 12 mV.

With the stress changes that followed (second cascodes under MCH1 and MSCC, among others), the
whole CI run gives 14.6 mV at tt (mean 2.6 mV), 16.9 mV at slow and 13.3 mV at fast. The mean
moved by about 2 mV and the sigma fell. The DAC's single cascode a line, which came in at the same
time, changes the instance count and so draws other samples from the same seeds; the two effects
were not separated.

Stress row, power-state attempts on the analog devices
------------------------------------------------------

This is the fourth attempt on the row. Its steps aim at the analog devices alone; the logic's nor3 stack nodes are left to the
drawn logic. Each figure comes from the stress bench with the extracted output stage at slow and
VDDA 3.6 V unless named. A short run stops at 34 us, after the VDDA ramp, IREF's arrival, the
1.0 V hold of VDD and the wake-up. The baseline whole run had these analog devices over 1.98 V:
MP2 2.46 V at the wake-up (27.1 us), MP1 2.14 V at the end of the VDDA ramp with IREF off
(10.8 us), MN1 2.07 V at the gain change to 4 at code 255 (54.1 us), MC1 and MSCB 2.06 V with
VDD at 1.0 V, and MP2 2.10 V as VDDA ramps with VDD up at code 255 (161 us).

.. list-table::
   :header-rows: 1

   * - Change
     - Run
     - Figure
     - Kept
   * - 1 pF from VAP to VDDA, to slow the class-AB wake-up
     - short
     - MP2 2.54 V, MAP 2.38 V: GP still fell through MAN and MANC
     - no
   * - P loop tail at four and eight times 5 uA
     - short; replica loops at fast
     - MP2 2.06 and 2.00 V; the P loop at 5 uA fell from 63.8 to 45.8 degrees (four times)
     - no
   * - PD held near conduction by a keeper while VDD is down
     - short
     - MP2 2.30 V, MAP 2.35 V from the keeper's current copied into GP
     - no
   * - Standing current of 5 uA into XP and 1.25 uA into XPR
     - short
     - wake-up under 1.9 V; XP 2.40 V as IREF arrives
     - no
   * - Standing current of 0.5 and 0.13 uA
     - short
     - wake-up 1.86 V (XP); 1.99 V as IREF arrives; MP1 2.07 V in the VDDA ramp
     - yes
   * - Gate filter on the standing current, lvt pull-down for KR
     - short
     - IREF arrival 1.86 V, VDDA ramp case gone; MC1 2.06 V left
     - yes
   * - A VMID-gated cascode under each VCN-gated one in the amplifier
     - short
     - 1.87 V over every analog device up to 34 us
     - yes
   * - The above, whole run
     - whole
     - 2.16 V (logic); analog: MP2 2.08 V at 161 us, MN1 2.06 V at 54.1 us
     - yes
   * - lvt P loop pair and lvt XMNCP, so the loop runs from a VDDA of about 2 V
     - whole
     - MP2 1.97 V at 161 us; MN1 2.06 V at 54.1 us left
     - yes
   * - N loop tail at four times 5 uA
     - to 56 us
     - MN1 gone at 54.1 us but 2.03 V at 36.2 us, and XMPCN2 2.03 V: the stronger loop drives G2N
       higher while OUT rises to VMID
     - no
   * - The above (without the N tail) at fast, VDDA 3.6 V
     - whole, fast
     - MAP 2.39 V (VDD down, IREF on), MSB 2.23 V (IREF arriving), MKA 2.02 V (end of the last
       VDDA ramp); at tt: MAP 2.13 V, MSB 1.98 V
     - yes
   * - MAPC's gate on VMID while VDD is down, NSB floor
     - whole, fast
     - MAP and MSB under 1.88 V; MKA 2.02 V left
     - yes

With every change marked kept, the six whole runs gave the figures below (stress bench,
extracted output stage). The row's figure is still set by the logic's nor3 stack nodes in
every run but slow at VDDA 3.0 V.

.. list-table::
   :header-rows: 1

   * - Corner, VDDA
     - Row figure
     - Largest analog device
   * - slow, 3.6 V
     - 2.16 V (logic)
     - MN1 2.06 V at the gain change to 4 at code 255 (54.1 us); MP2 1.97 V as VDDA ramps with
       VDD up (160.5 us); MP2 1.89 V at the wake-up
   * - tt, 3.6 V
     - 2.33 V (logic)
     - MKA 1.96 V at the end of the last VDDA ramp
   * - fast, 3.6 V
     - 2.31 V (logic)
     - MKA 2.02 V at the end of the last VDDA ramp
   * - slow, 3.0 V
     - 2.22 V (MP2)
     - MP2 2.22 V in the hold with VDD and IREF gone (99.5 us)
   * - fast, 3.0 V
     - 2.31 V (logic)
     - MKA 2.01 V at the end of the last VDDA ramp
   * - tt, 3.0 V
     - 2.33 V (logic)
     - MKA 1.96 V at the end of the last VDDA ramp

The wake-up case (cause 1 of attempt 3), MC1 and MSCB with VDD at 1.0 V (cause 2) and MAP
(cause 3) were gone at every corner run. Three analog cases remained over 1.98 V. The standing
current kept flowing in the hold at slow on VDDA 3.0 V (see the failure log), which was new with
that change. MN1 at the gain change comes from the N loop leaving saturation as OUT rises through
VMID, with G2N parked up to 1.45 V above OUT; a stronger N loop only drove G2N higher. MKA's
gate sits at VDD while NA and GP are coupled 0.12 V below VSS at the end of the last VDDA ramp.
The replica loops' phase margin at fast was 46.9 degrees (45.3 before), with the P loop's unity
gain at 5 uA down from 8.0 to 5.7 MHz, and the drawn core's area figure grew to 40,620 um2; the
filter's 1000 um resistor and 1.25 pF capacitor are most of that.

The design takes every change of this attempt except the standing current and its filter: the
second cascodes under MCH1 and MSCC, MAPC's gate on VMID while VDD is down, the NSB floor, the
lvt KR pull-down and the lvt P loop pair with XMNCP. Without the standing current the wake-up
case (MP2 near 2.46 V at slow, VDDA 3.6 V) is open again, and the hold case at slow on VDDA
3.0 V does not arise. The standing current cost more than it gave: a new case over the rating
and a drawn core a half larger, against an IP budget of 0.06 mm2.

In the whole CI run of this design the row reads 2.31 to 2.48 V. The wake-up case is the worst
analog one at every corner (MP2 2.48 V at slow on VDDA 3.6 V, 2.36 V on 3.0 V, 2.23 V at tt and
1.99 V at fast). Over 1.98 V besides are MN1 at the gain change (2.05 V, slow, 3.6 V), MKA at the
end of the last VDDA ramp (2.02 V, fast) and the logic's nor3 stack nodes (2.31 V at fast, 2.33 V
at tt). No amplifier device passes 1.98 V in any of the six runs except MKA, so MC1, MSCB, MAP and
MSB are mended.

Tail ratio at fast
------------------

The project row settle_tails compares the tail time constants of the rising and falling steps
between codes 10 and 255 on gain 4 (8 bands down to one). It was open at fast only. Each figure
is from the settle bench at fast on gain 4 with the output stage extracted.

.. list-table::
   :header-rows: 1

   * - Design
     - Rising tail
     - Falling tail
     - Ratio
     - Run
   * - Miller capacitor about 1 pF, no fold-sink filter
     - 
     - 
     - 1.63
     - whole run of the first review of the cut
   * - Fold-sink filter of 50 kOhm (offset attempt 4)
     - 26.3 ns
     - 33.4 ns
     - 1.27
     - CI run before this change
   * - Fold-sink filter of 100 kOhm
     - 28.4 ns
     - 33.8 ns
     - 1.19
     - scratch run
   * - Fold-sink filter of 200 kOhm
     - 29.8 ns
     - 34.0 ns
     - 1.14
     - scratch run

The falling tail hardly moves with the filter. What changes is the rising one: with less of the
fold nodes' kick reaching IREF, and through IDAC reaching VDAC, the rising step no longer gets a
push from its reference at the end of its slew. With 200 kOhm the scratch runs gave 1.035 at slow
and 1.04 at tt. The costs were measured in the same scratch copy: settle_high at slow went from
0.465 to 0.488 us, start-up at slow with VDDA first from 1.96 to 3.59 us, MP2's peak in the stress
run at slow on VDDA 3.6 V from 2.480 to 2.489 V with no other device over 1.9 V changed, and the
worst phase margin (fast, gain 2, 20 pF) stayed at 64.2 degrees. Every one of those rows keeps
more than 15 % margin, so the design takes the 200 kOhm filter.

Kit cells from their extracted layouts, recorded attempts
---------------------------------------------------------

The locked stress row counts every device, the logic's kit cells included. Every kit cell is now
simulated from the kit's own layout extracted with its junctions and capacitances, and the logic
netlist is the one the flow routes: the generator hands its synthesised netlist to the stock
OpenROAD flow and converts the routed netlist, clock tree, hold delays and reset buffer included.
The figures below are the largest voltage across any MOS inside a kit cell; they do not depend on
VDDA, because the logic sits on VDD. Base figures are from whole stress runs (`signoff sim`,
analog blocks as schematics, output stage extracted), attempts from the same bench stopped at
61 us, which holds the same kit-cell peaks.

.. list-table::
   :header-rows: 1

   * - Design
     - tt
     - slow
     - fast
     - Set by
   * - as it stands (routed netlist, extracted cells)
     - 2.190 V
     - 2.166 V
     - 2.214 V
     - nor3_1 pfet stack node (tt), and3_1 nfet stack node below VSS (slow), or3_1 pfet stack
       node (fast), as CODE5 to CODE7 switch together
   * - 1: decoder from two-input gates only, through the flow
     - 2.140 V
     - 2.048 V
     - 2.197 V
     - dfstp_2 flops; two-high stacks that switch together still pass 2.0 V
   * - 2: every flop a dfbbp_1, through the flow
     - 2.214 V
     - 2.096 V
     - 2.295 V
     - the flops fell to 2.054 / 1.931 / 2.128 V, but the flow moved a hold delay and a nand3_1
       then switched on a raw code edge
   * - 3: attempt 2 with a decoder whose inputs switch in a fixed order, rail-side input first,
       delayed by inverter chains (edited after routing, not routed or timed)
     - 2.054 V
     - 1.931 V
     - 2.128 V
     - dfbbp_1 flops as reset is asserted; the decoder stays at 1.91, 1.88 and 1.99 V

For comparison at tt, VDDA 3.6 V: the same routed netlist on the kit's SPICE netlists, which carry
no junctions, gave 2.293 V, and the earlier netlist on them 2.329 V.

A node between series transistors floats when the whole stack is off, and if the gates that turn
the stack off move together, their channel and overlap charge push it past the rail while the
output sits at the other rail. A 1 um by 0.15 um pfet holds about 1.6 fC of channel charge at
1.3 V of overdrive against a node of about 1 fF, so the node is stopped only by the device above
it conducting back and by its junction, about 0.4 V past VDD (0.31 to 0.41 V above VDD for pfet
stacks and 0.25 to 0.47 V below VSS for nfet stacks in the base runs). The limit leaves 0.18 V
above VDD at tt and 0.08 V at fast. One cell at a time with every input from a buf_2, every two-
and three-high stack of the kit reached 2.1 to 2.4 V at tt and fast, inverters and buffers 1.88 to
1.95 V at tt and 1.96 to 2.03 V at fast. Switching the rail-side input first removes it from the
decoder (1.96 to 2.01 V at fast), but the flops' clocked inverters and set/reset stages are driven
by each cell's own clock and state: every kit flop and latch passed 2.05 V at fast one cell at a
time, the dfbb family lowest at 2.053 V. The flow's hold-delay cells (dlygate4sd3_1) reach 2.04
to 2.17 V. So the kit's own cells can't be held to 1.98 V at tt and fast on VDD, and the best
figure is 2.054 V at tt, 1.931 V at slow and 2.128 V at fast (attempt 3, not kept: it needs drive-1
flops, a hand-written decoder the flow must leave alone, and slower DAC line edges). The design
keeps the routed netlist as synthesised. The project row stress_own holds every other device to
the same 1.98 V.

Stress row, attempt 5: the wake-up state and the project's own devices
----------------------------------------------------------------------

This attempt follows the plan's rule of state: every cascode gate whose loop can't regulate is
held near its working level by something that tracks that level, and no side turns on before its
gate is there. The project row stress_own now holds every device outside the kit's standard cells
to 1.98 V, and the stress post script prints the worst device of each row with its nets (an
extracted device has only a number). Each figure below is from the stress bench (`signoff sim`,
output stage extracted), whole runs unless a short run (to 34 or 60 us) is named; the design
failures list the dead ends.

Every device of the project's own over 1.88 V in the whole runs at slow and fast on VDDA 3.6 V at
the start of this attempt, and what mended it:

.. list-table::
   :header-rows: 1

   * - Device
     - Before
     - Case
     - Mended by
     - After
   * - MP2, XMPFA, XMKXP (on XP)
     - 2.49 V slow, 1.99 V fast
     - wake-up with VDD, IREF already on (27.1 us at slow)
     - the pilot into XPR, its gate switched by IREF_ON
     - 1.86 V or less
   * - MP2R, XMKXPR, XMKXPRS (on XPR)
     - 2.26 and 2.08 V slow
     - the same
     - the pilot
     - 1.86 V
   * - MN1, MN1R
     - 2.05 V slow
     - gain change to 4 at code 255 (54.1 us)
     - the G2N ceiling and its MIM
     - 1.83 V
   * - MP1, MP1R
     - 1.93 V slow, 1.96 V fast
     - falling step from code 255 to 10 on gain 2 (48.0 us)
     - not mended: a MIM from GP to G2P took it to 1.90 and 1.85 V but slowed settling at slow
       from 0.478 to 0.609 us, so it came out
     - 1.93, 1.94 and 1.96 V at slow, tt and fast
   * - MKA, MKB
     - 2.02 and 1.92 V fast
     - end of the last VDDA ramp with VDD up (189 us)
     - gates on MKG, held within a threshold of VMID
     - 1.66 V (whole run at fast before the CI run)
   * - MCLS
     - 1.93 V slow
     - VDD waking the amplifier, drain to well
     - deep n-well with its p-well on VCL
     - under 1.88 V
   * - MSC, MSCB
     - 1.89 V fast (2.02 V at the ff_cold crossing)
     - IREF arriving with VDD down
     - 50 fF on NSC2 (and NSA2)
     - under 1.88 V
   * - MP2 (finding 27)
     - 1.94 V slow
     - VDDA ramping in last at code 255 (160.4 us)
     - the bypass XMP2B
     - under 1.83 V

The After column is the last whole CI run (six stress runs, kit cells extracted) unless it says
otherwise. One more device of the analog side passes 1.88 V and was not mended: the N loop's
input device XMNA, 1.885 V from drain to gate at slow on VDDA 3.6 V as the reset takes OUT to code
0 (60.3 us), and 1.898 V at the ss_passives_low crossing.

Devices on VDD alone (the DAC's switches and cascodes, the divider's switches, the input pair's
gate to well, MKGU, MKGC, MNS, MCLN) see VDD itself, 1.9 V at fast, and up to about 0.05 V more
where a switch line overshoots at its edge. The 100 mV that the plan keeps for extraction and
corners is not there for them, but they stay under 1.98 V in every run.

Every change below was kept, in this order:

.. list-table::
   :header-rows: 1

   * - Change
     - Run
     - Figure
   * - pilot of 0.13 uA into XPR from IBP
     - short, slow, 3.6 V
     - wake-up 2.49 to 1.93 V
   * - pilot of 0.5 uA, gate switched by IREF_ON (XMPPK, XMNPSW), IREF_ON brought out of the
       amplifier
     - short, slow, tt, fast
     - wake-up under 1.85 V; XPR 1.89 V as IREF arrives
   * - G2N ceiling: wide lvt follower above XMPCN2, reference of two diodes on XPR, 0.2 pF on nceil
     - short, slow, fast, tt; output_loops
     - MN1 2.05 to 1.90 V; replica loops 59.5 degrees at fast
   * - ceiling reference from IBP (0.13 uA), no keeper
     - whole runs, six
     - the VDDA-last case on the N side (2.08 V) gone
   * - XMKXNL and XMKXNRS's well on VMID
     - short, slow, tt
     - kxnr 2.0 V (layout-dependent) gone; VMID back within 24 to 32 mV
   * - XP link at L 1
     - short, slow
     - XP 35 mV under XPR with MP1 off, against 82 mV
   * - MKG for MKA and MKB; XMCLS in deep n-well
     - whole runs at fast and slow
     - MKA 2.02 to 1.66 V
   * - bypass XMP2B
     - whole runs, slow 3.0 and 3.6 V, fast 3.6 V
     - VDDA-last case 1.94 V to under 1.88 V
   * - 50 fF on NSC2 and NSA2
     - short, ff_cold crossing
     - 2.02 V to under 1.85 V

The drawn core grew from 26,150 um2 to 31,401 um2 (signoff's area figure): the ceiling's 20 um
follower and diode, its MIM and the bypass, and a wider channel for the new nets. A 1.9 MOhm and 0.45 pF filter on the pilot's gate was tried first and took the core to
50,650 um2; it went once the pilot's gate, not its path, was switched.

Stress row, attempt 6: IREF after both supplies
-----------------------------------------------

The stress bench enters every power state of the plan but one: both supplies up while IREF is
still missing, then IREF arriving. A user's bandgap may well start after the supplies, so this
state got its own bench (stress_iref_late: the startup stimulus with IREF ramping in over 1 us at
22 us, both supplies up by then, every node saved, run to 32 us) and a project row at every corner
and both VDDA levels. The landed design was first run in that state outside CI (startup bench
with every node saved, output stage extracted, both supply orders):

.. list-table::
   :header-rows: 1

   * - Device
     - Figure
     - Case
   * - MAP
     - 2.57 V tt, 2.34 V slow, 2.51 V fast
     - the state before IREF: NA floats near 0.2 V under GP at VDDA - 0.5 V, for as long as IREF
       stays away
   * - DAC unit sources and cascodes
     - 2.14 V tt, 2.44 V fast
     - IREF arriving: the falling gate line takes the line nodes under the cascodes below VSS
   * - MSE
     - 2.15 V fast
     - IREF arriving: KN below VSS as VBT falls
   * - MB5
     - 2.07 V fast
     - IREF arriving: NB5 lifted while its cascode (gate VBNC) is still off
   * - MP2
     - 2.05 V fast
     - the amplifier waking as IREF arrives, with OUT at 0

Each step below was a stress_iref_late run (or the same case in the startup bench) at the
corners named, VDDA 3.6 V unless named; steps 1 to 3 were scratch copies of the netlists:

.. list-table::
   :header-rows: 1

   * - Step
     - Change
     - Figure
   * - 1
     - keepers and MAPC's gate switched by a sense of IREF; nfet floors on the DAC line nodes
     - tt 2.00 V (MAP as the amplifier wakes, MSE 1.99 V)
   * - 2
     - the sense's EN slowed to about 1 us; KN floor
     - tt 1.93 V, slow 2.05 V (MP2), fast 2.25 V (MAP gate to drain: MAPC's gate moved before
       the VAP replicas came up)
   * - 3
     - the sense on VBNC, EN fast
     - tt 1.88 V, slow 2.11 V (MAPC and MP2: the whole amplifier woke within 0.1 us), fast
       2.08 V (the DAC's common nodes, as the cascodes turned back on)
   * - 4
     - 1.8 pF MIM on VBNC, DAC cascodes W 1 L 1.5, a floor on the reference's node, NB5 ceiling
     - tt 1.92 V, slow 1.95 V, fast 1.96 V (3.0 and 3.6 V)
   * - 5
     - the sense's sink from W 4 L 8 to W 4 L 2: at the ss_passives_low crossing the replicas
       conducted before EN rose as VDD woke the amplifier (MAPC 1.97 V)
     - tt 1.95 V, slow 1.94 V, fast 1.96 V; ss_passives_low 1.92 V waking with VDD, 2.00 V
       with IREF last (MAPC)
   * - 6
     - the sink at MSAB's size, W 4 L 0.5
     - tt 1.95 V, slow 1.94 V, fast 1.96 V; ss_passives_low 1.91 and 1.99 V (MP1, as the P loop
       overshoots after the wake-up spike)
   * - 7
     - the VBNC MIM from 30 x 30 to 40 x 40 um (3.2 pF), VBNC rising in 0.5 to 0.8 us
     - tt 1.91 V, slow 1.91 V, fast 1.96 V; ss_passives_low 1.89 and 1.93 V

The whole CI run of the landed design gives the row 1.83 and 1.91 V at tt, 1.74 and 1.91 V at slow
and 1.96 V at fast (VDDA 3.0 and 3.6 V), and stress_own 1.84 to 1.96 V.

Each change of step 4 was taken out again in a scratch run of the same case: without the VBNC MIM
slow gave 2.12 V, with the W 2 L 3 cascodes fast gave 2.08 V, and without the ceiling NB5 rose to
1.62 V instead of 0.66 V. The worst devices left are the DAC's switch gates as the code loads at
fast (1.96 V, the same as in the stress bench) and the P side's replica MP2R as the amplifier
wakes (1.91 V at tt and slow). The stress bench itself moved little: stress_own 1.94, 1.92 and
1.96 V at tt, slow and fast, against 1.94, 1.93 and 1.96 V before. One device there lost margin:
MP2R as VDD wakes the amplifier at slow went from 1.86 to 1.89 V with step 3 and is 1.90 V in the
landed design (VDDA 3.6 V). Step 3 changed several parts at once (the sense, the keepers' gate,
the DAC floors and KN's floor). MAPC's gate switch back on VDD left MP2R at 1.895 V (scratch
run to 34 us), so that switch is not the cause; the other parts were not taken out one by one. The parts added are on VDD or
low-voltage nodes outside the drawn core; the VBNC MIM (1,600 um2) is the only one of any size.

Every device of the project's own still over 1.88 V in the CI run's stress and stress_iref_late
runs, none of them mended: MP1, MP1R and the pilot XMPPIL (all across XP or XPR to VDDA) in the
falling step at 48 us, 1.91 to 1.95 V at every corner on VDDA 3.6 V; MP2R as the amplifier wakes
with IREF last, 1.91 V at tt and slow; the DAC's switches, 1.94 to 1.96 V at fast; the divider's
switches XMS2 and XMS4 from gate to well, 1.95 and 1.93 V at fast; the input device XM2 from gate
to well, 1.90 V at fast. The parts added on VDD (the bias sense, XMSEF and the DAC floors) see VDD
itself, 1.90 V at fast, like the other devices on VDD alone listed under attempt 5.
