Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and again later
from the plan and the specification alone. Each row below is a fault that held for the plan,
with the case that shows it, what the design does about it and the bench or recorded run that
covers it. Figures name their run; all are schematic simulations unless a row says otherwise.

The stress row is not met yet. In the whole sign-off run the worst device reaches 2.62 V at slow
with VDDA 3.6 V, in the hold with VDD and IREF gone, where nothing yet pulls GP to VDDA. The other
cases over 1.98 V are listed with it in signoff/pending. Through the steps and range changes of
that run no output-stage device passes 1.98 V; the amplifier's GP clamp sense device does
(2.12 V at slow with VDDA 3.6 V).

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
     - The following clamp is a device in MP2's own well from OUT to MP2's gate, so MP2's gate
       stays about one threshold below OUT (G2P at least OUT - 0.8 to 1.1 V); MP2 is W/L 240 and
       drops 0.17 V in triode at 525 uA. The N side mirrors it.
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
     - pfet_01v8_lvt steering pairs; the unit cascode's gate is at VSS, which leaves the unit
       source 0.36 V or more at every corner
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
     - offset bench, 30 samples at tt; the 200-sample mc-sweep is not built yet
   * - 11
     - A 16 um2 unit gives more than 1% unit sigma
     - 0.25 V overdrive: 1.17% at typical, about 1.5% at -40 C
     - costs margin on DNL
     - Unit source of 25 um2 (W 2.5, L 10) and cascode of 24 um2
     - scratch run of 224 units, 2 seeds: 0.88 to 0.93% at tt and 1.03 to 1.09% at slow; the
       dnl bench is not built yet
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
     - one whole `signoff run` on 8 cores, time recorded in the README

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
       transistor netlist; dac_lines bench checks each line of the DAC alone
   * - R2
     - The stability of the replica loops was never shown
     - A replica loop stable at the currents of codes 10 and 255 could oscillate at code 160
     - blocks function and stress
     - Each replica loop has its own compensation capacitor on the cascode gate and the replica
       pole is kept above 60 MHz at 5 uA by the ratio of 4
     - output_loops bench: loop gain of each replica loop from 5 uA to 600 uA at every corner,
       held by the project row replica_phase_margin (45 degrees)
