# Hensta

Hensta is an 8-bit voltage-output DAC for a SKY130 microcontroller. A current-steering DAC on the
1.8 V supply makes 0 to 0.65 V across a res_high_po load, and a two-stage Miller amplifier drives
the pin from the 3.3 V analog rail with a gain of 2 (0 to 1.3 V) or 4 (0 to 2.6 V). Only 1.8 V
devices are used. Every device that touches VDDA sits in a two-high stack whose middle node is held
near VDDA/2 by dynamic bias, so no device sees more than its 1.98 V rating.

```
CODE[7:0] RANGE CLK RST_N                           VDDA
      |                                               |
 hensta_logic --T1..T7, B0..B4--> hensta_dac     hensta_ladder --VMID, VCP, VCN, VCL
 (kit gates)      GAIN4             | VDAC 0..0.65 V              |
      |                             v                              v
IREF -> hensta_bias ==bias==> hensta_amp --GP, GN--> hensta_output ---> OUT (pin)
                              (stage 1 on VDD,      (stacked push-pull,    | 10 kOhm
                               class-AB on VDDA)     replica dynamic bias) | 5..20 pF
                                        ^                                  |
                                        +-- FB <-- hensta_divider <--------+
```

## Getting started

On a machine with the SKY130 kit, ngspice and the sign-off tool (see Tools below):

    make sim      # RANGE=high|low, CODE=N or STEP=A:B, CORNER=tt|slow|fast
    make test     # layout, pytest, then the sign-off of every configuration in signoff/

Both set up a Python environment in build/venv first (numpy, matplotlib, pytest from PyPI), and
both draw the output stage first, since every simulation takes it from its extracted layout.
`make sim` defaults to RANGE=high STEP=10:255 CORNER=tt, prints the settling time (or, with CODE,
the output voltage) and writes a plot under build/. `make test` also rebuilds the generated views
(the logic netlist and the bench stimulus) into build/views, which the sign-off compares with the
committed copies. Each tool's own output goes to build/logs/. The other targets are below.

| Target | What it does |
|---|---|
| layout | draws the output stage with Magic (build/gds/hensta_output.gds) |
| drc, lvs, pex | the sign-off tool's checks of the drawn core (signoff/hensta_output.toml) |
| model | compiles model/hensta.va with OpenVAF (build/model/hensta.osdi) |
| linearity | the dnl bench at slow, prints dnl_p99_lsb and inl_p99_lsb and writes doc/linearity.png |
| mc-sweep | the offset bench with 200 fixed-seed samples at tt, recorded in doc/mc_sweep.md |
| datasheet | transfer, swing, settle and stability runs, and the datasheet's plots in doc/ |
| stimulus | regenerates benches/stim/ |
| views | rebuilds spice/hensta_logic.spice and benches/stim/ into build/views (runs the flow) |
| doc/hensta_output_layout.png | the layout picture |

## Blocks

| Block | File | Supplies | What it holds |
|---|---|---|---|
| hensta_logic | spice/hensta_logic.spice (the routed netlist of rtl/hensta_logic.sv, written by scripts/gen_logic_spice.py) | VDD | Register on CLK with asynchronous reset to code 0 and gain 2, 3-to-7 thermometer decoder, one flop per switch line and per complement, the flow's clock tree and hold delays |
| hensta_bias | spice/hensta_bias.spice | VDD, VDDA | IREF diode and cascoded sinks for the DAC, the amplifier and the output stage, a MIM that slows the cascode line's rise |
| hensta_dac | spice/hensta_dac.spice | VDD | 255 pfet_01v8 units of 0.5 uA with one cascode a line, a floor under each cascode, pfet_01v8_lvt steering pairs, 5.08 kOhm res_high_po load |
| hensta_ladder | spice/hensta_ladder.spice | VDDA | res_high_po string with taps at 0.65, 0.5, 0.35 and 0.2 VDDA, MIM decoupling |
| hensta_amp | spice/hensta_amp.spice | VDD, VDDA | Degenerated pfet_01v8_lvt pair with split tails, folded cascode, class-AB summing branch split across the stack, GP and GN current clamps, cascoded Miller capacitor, a bias sense that parks the class-AB branch while IREF is missing |
| hensta_output | spice/hensta_output.spice, drawn by layout/hensta_output.tcl | VDDA | MP1, MP2, MN2, MN1 stack, replica stacks with local loops setting the cascode gates, a pilot current that holds G2P at MP2's conduction edge while MP1 is off, a G2N ceiling referenced to XPR, two-device following clamps, keepers switched by a bias sense |
| hensta_divider | spice/hensta_divider.spice | VDD | Four 10 kOhm res_high_po segments, nfet tap switches, lead capacitor |

spice/hensta.spice is the top level (hensta) and the analog core without the logic (hensta_core).
It includes the logic rather than listing it as a block, so that every kit cell in it is simulated
from the kit's own layout, extracted with its junctions (one [[cell]] a kit cell in
signoff/hensta.toml).

IREF must come from the microcontroller's 1.2 V bandgap across a res_high_po resistor of W 1 um
and L 368.25 um (120.0 kOhm at tt, so 10.0 uA), copied into the pin. The resistor must have the
same width, and so the same model, as the DAC load (W 1 um, L 14.47 um, 5.08 kOhm), because full
scale is set by the ratio of the two. Every absolute figure below was simulated with IREF made
this way. A fixed 10 uA would move full scale by +24 LSB at slow and -28 LSB at fast (dac_lines
bench with IDAC from a fixed 10 uA source, schematic).
doc/datasheet.md gives the resistors at each corner.

The logic has its own testbenches in benches/logic/ (Icarus): a self-checking bench over all
codes on both ranges with resets in between, and a reset test that fails on any unknown output.
scripts/gen_logic_spice.py synthesises rtl/hensta_logic.sv with Yosys (drive-2 flops), hands that
netlist to the kit's stock OpenROAD flow (sky130hd, flow/config.mk and flow/hensta_logic.sdc) and
writes the routed netlist as spice/hensta_logic.spice, so the logic that is simulated is the one
that is routed. benches/flow.sh runs it, fails if the routed netlist differs from the committed one,
and reads setup and hold slack at the slow and fast corners with a 5 % derate
(flow/final_sta.tcl).

## Model

model/hensta.va is a Verilog-A model of the whole DAC for system simulation in ngspice (load it
with `pre_osdi build/model/hensta.osdi`). Its pins are D0 to D7, OUT and VDAC. VDAC is the
DAC's transfer with each line's own error. OUT follows gain times VDAC plus the offset through a
slew limit and a loop of crossover fc with a second pole set from the phase margin pm. It uses
no events, because OpenVAF compiles cross, timer and transition but gives wrong results with
them. The model bench (hensta/model.py) takes every parameter from block runs at its corner and
compares the model's settling from code 10 to 255 and back on gain 4 with the transistors'.
doc/datasheet.md lists the parameters it took at each corner.

## Layout core

![hensta_output layout](doc/hensta_output_layout.png)

The output stage and its dynamic bias (hensta_output) are drawn by layout/hensta_output.tcl,
which reads spice/hensta_output.spice, so the layout follows the schematic without a second
device list. Every transistor is drawn as one or more units: fingers side by side, a body tap
strip under them, source and body straps on metal1 below, the gate strap on metal1 above and
the drain strap on metal2 above that. The lower row holds the pfets and then the nfets whose
bodies are not VSS; the upper row, upside down, holds the substrate nfets, the MIM capacitors
and the folded res_high_po keepers. Each strap rises on metal3 to its net's metal4 track in the
channel between the rows.

- Each replica is interleaved with its main device (MP1 with MP1R, MP2 with MP2R, MN2 with MN2R,
  MN1 with MN1R), its units spread about the middle of the group so both share one centroid,
  with a dummy unit at each end. The loops' input pairs are drawn ABBA from half-width fingers.
- Every pfet sits in an n-well on its own body net, so MP2 and MP2R each have their own. MN2,
  MN2R and every other nfet whose body is not VSS sit in one deep n-well, each in its own
  p-well, split by n-well strips and ringed by n-well on VDDA.
- Every net is labelled on its metal4 track, and the ten ports are numbered as in the subcircuit.
- No guard ring is drawn around the VDDA-side group; every unit has its own tap strip instead.

The drawn core is 31,401 um2 (signoff's area figure of hensta_output in the last CI run), against
6,818 um2 of device footprint counted from the netlist by hensta/area.py: the channel's tracks
take about half of it. DRC
(KLayout's kit deck and Magic's full rules) has no error and LVS matches. The planted layout
fault in tests/faults/ draws MN2 without its deep n-well, which LVS catches.

## Results

Every figure below comes from one whole CI run (`make test` on a clean clone: configurations
hensta and hensta_output), with every block as its schematic except the output stage, which is
simulated from its extracted layout. The dnl rows come from the Verilog-A model with the unit
sigma of a transistor Monte Carlo, and the logic rows from Icarus and the OpenROAD flow. The worst
corner is named. Rows in signoff/pending are not met; a row met with less than 15 % margin is
marked thin. doc/datasheet.md gives every row at each corner.

| Row | Limit | Bench | Result | Worst at |
|---|---|---|---|---|
| function_typical | 2 LSB | transfer | 0.25 LSB | tt |
| function_corners | 4 LSB | transfer | 0.32 LSB (0.24 to 0.32) | slow |
| settle_high | 1.0 us | settle, gain 4 | 0.479 us (0.280 to 0.479) | slow |
| settle_low | 0.5 us | settle, gain 2 | 0.242 us (0.163 to 0.242) | slow |
| settle_high_stretch | 0.6 us | settle, gain 4 | 0.479 us | slow |
| phase_margin | 45 deg | stability, 5 and 20 pF | 63.8 deg (63.8 to 86.8) | fast, gain 2, 20 pF |
| stress | 1.98 V | stress | 2.21 V (open, out of reach for the kit's cells; 2.17 to 2.21) | fast |
| offset | +-25 mV | offset, 30 samples | 13.7 mV, mean plus three sigma (-9.9 to 13.7) | tt |
| dnl | 0.5 LSB | dnl, 200 model instances | 0.27 LSB (0.26 and 0.27, two seeds) | slow |
| inl_stretch | 1.0 LSB | dnl, 200 model instances | 0.32 LSB | slow |
| power | 2.5 mW | power | 1.58 mW | tt, code 128, gain 4 |
| startup | 10 us | startup, either supply first, code 128 on gain 4 loaded 1.5 us after the later supply, 10 us ramps | 2.86 us | slow, VDDA first |
| model_agreement | 15 % | model | 1.37 % (0.14 to 1.37) | slow |
| logic_bench | 0 | logic (Icarus) | 0 of 2075 checks | |
| logic_reset | 0 | logic (Icarus) | 0 unknown outputs | |
| flow_routing | 0 | flow (OpenROAD, sky130hd) | 0 violations | |
| flow_setup | 0 ns | flow, 5 % derate | 7.71 ns | slow |
| flow_hold | 0 ns | flow, 5 % derate | 0.158 ns | fast |
| stress_own (project) | 1.98 V | stress, every device outside the kit's cells | 1.96 V (1.84 to 1.96), thin | fast |
| stress_iref_late (project) | 1.98 V | stress_iref_late, the same with both supplies up before IREF | 1.96 V (1.74 to 1.96), thin | fast |
| startup_iref_late (project) | 10 us | startup, IREF after the later supply, the same code, load time and ramps | 6.27 us (5.24 to 6.27) | slow |
| line_weights (project) | 0.5 LSB | transfer | 0.04 LSB | slow |
| offset_corners (project) | +-25 mV | offset, 30 samples | 16.1 mV (12.2 mV at fast) | slow |
| vmid_tracking (project) | 50 mV | stress | 42.9 mV, thin | fast, VDDA 3.6 V |
| settle_low_hot_low_supply (project) | 0.5 us | settle, gain 2 | 0.175 us | fast, 1.7 V, 3.0 V |
| settle_tails (project) | 1.25 | settle, gain 4 | 1.15 (1.05 at tt, 1.07 at slow), thin | fast |
| dac_headroom (project) | 50 mV | dac_cell | 235 mV | fast |
| dac_headroom_hot (project) | 50 mV | dac_cell | 182 mV | slow at 85 C |
| logic_spice_codes (project) | 0 | logic_codes | 0 | all corners |
| logic_spice_reset (project) | 0 | logic_codes | 0 | all corners |
| replica_phase_margin (hensta_output) | 45 deg | output_loops, extracted | 59.6 deg (60.3 at tt, 61.3 at slow) | fast |

The stress_own and stress_iref_late rows (1.96 V at fast, from a DAC switch gate that sees VDD
plus its line's edge), vmid_tracking and the tail ratio at fast are the thinnest margins of the
met rows. The logic's kit
cells set the stress row, and signoff/pending says why it is out of reach. hensta_output also
passes DRC and LVS. Four planted faults are caught in the same run, each a patch applied to a
copy of the project: the Miller capacitor at a tenth of its width (phase_margin, -18.5 degrees),
one unit source of T4 left out of the DAC (dnl, 1.22 LSB), the decoder giving T3 the function of
T4 (logic_bench, 512 failures) and MN2 drawn without its deep n-well (LVS). The 200-sample offset
record is in doc/mc_sweep.md, and doc/crossings.md records the runs at the crossings of the
specification's ranges.

## CI time

CI runs on clean clones with an empty HOME on two machines are recorded, of the same circuits and
benches. The run at fb0ee72, on 8 cores that read 2.4 GHz, took 13.0 minutes with 81 minutes of CPU
time (the run at 3f13ac4 took 13.9 minutes and 89 CPU minutes). It spent 1.2 minutes on
`make sim CODE=128` (with the environment and the layout), then the tests, the model and the
generated views (the flow runs once for the logic netlist), and then the two configurations side by
side. The run at cdba6cb, on a virtual machine whose 8 cores read 2.0 GHz, took 32.6 minutes and
210 CPU minutes: 2.3 on `make sim`, 2.2 for the tests and views, and each bench's runs summed two
to four times as long; its figures were the same (a run at fa53ccd on the same machine took 31.3
minutes and 207 CPU minutes). The table gives each bench's span from its first run's start to its
last run's end, and the sum of its runs' durations, which were stretched by sharing the cores. The
times are read from the run folders' file times.

| Configuration | Bench | Runs | fb0ee72 span, min | fb0ee72 sum, min | cdba6cb span, min | cdba6cb sum, min |
|---|---|---|---|---|---|---|
| hensta | logic_codes | 6 | 3.9 | 16.1 | 11.5 | 53.8 |
| hensta | stress | 6 | 3.6 | 14.9 | 9.0 | 36.6 |
| hensta | startup | 12 | 6.6 | 12.5 | 17.8 | 26.6 |
| hensta | settle | 7 | 6.4 | 8.1 | 14.8 | 18.6 |
| hensta | transfer | 3 | 2.5 | 7.0 | 6.1 | 14.9 |
| hensta | offset | 90 | 7.0 | 6.3 | 19.2 | 22.9 |
| hensta | model | 3 | 2.1 | 5.7 | 5.7 | 13.2 |
| hensta | stress_iref_late | 6 | 1.2 | 2.2 | 4.2 | 6.6 |
| hensta | flow | 1 | 1.2 | 1.2 | 2.5 | 2.5 |
| hensta | stability | 12 | 0.5 | 0.9 | 1.7 | 3.3 |
| hensta | power | 1 | 0.5 | 0.5 | 1.3 | 1.3 |
| hensta | dnl | 2 | 0.2 | 0.4 | 0.8 | 1.4 |
| hensta | dac_cell | 4 | 0.1 | 0.1 | 0.2 | 0.2 |
| hensta | logic | 1 | under 0.1 | under 0.1 | under 0.1 | under 0.1 |
| hensta | faults (three patched copies) |  | 0.5 |  | 1.5 |  |
| hensta_output | output_loops | 3 | 0.3 | 0.8 | 0.9 | 2.3 |

signoff starts the runs in the order of the rows, the locked file's first and then the project's
own, and the last runs (startup_iref_late and logic_codes) ended about 13 minutes after CI started
in the run at fb0ee72, and about 31 minutes after in the one at cdba6cb. logic_codes runs as two
halves of the count (the rows' parameter part); with the routed netlist's clock tree and hold
delays and every kit cell extracted, each half takes about twice as long as before. Every
transistor-level run spends most of its time evaluating the devices, so the largest step was
widened where no figure moved (transfer to 50 ns, start-up to 20 ns; at 200 ns the stress run read
MP2's peak 21 mV low, so it stays at 50 ns), and each DAC line has one cascode instead of one a
unit. The replica loop bench finds its gate voltages on a slow ramp in time: a DC sweep under the
sign-off's HSPICE compatibility mode runs the whole operating-point ladder, gmin stepping included,
at every point, which took 4 minutes a corner alone and 14 under load. The whole CI runs on the
faster machines took 81 to 128 CPU minutes, so a machine of 2 cores needs about 41 to 65 minutes;
the runs on the 2.0 GHz machine took 207 and 210 CPU minutes, over the 200 minute budget, and 2
cores of that speed would need about 105.

## Tools

The sign-off command `signoff` is a tool this project needs: CI runs `signoff run` on each
configuration in signoff/, and only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending with its reason. The project also
needs ngspice 45, the sky130A kit under $PDK_ROOT, Magic and KLayout, OpenVAF, Icarus Verilog,
Yosys and OpenROAD-flow-scripts at $FLOW_HOME, Python 3 with venv, and make.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top level |
| rtl/, scripts/ | the logic in SystemVerilog and the generator of its kit-cell netlist |
| model/ | the Verilog-A model |
| layout/ | the Magic script that draws the output stage from its netlist |
| benches/ | ngspice decks, one a bench; benches/stim/ is generated by `make stimulus`; benches/logic/ holds the Icarus testbenches, and logic.sh and flow.sh run them and the flow |
| flow/ | the OpenROAD flow's design configuration, constraints and the derated timing script |
| hensta/ | Python: stimulus, measurements, the model and dnl benches, `make sim`, the datasheet's plots |
| tests/ | pytest on known waveforms in tests/cases/; tests/faults/ holds the planted faults |
| signoff/ | the configurations (hensta, and hensta_output for the drawn core), the locked limits and the pending list |
| doc/ | datasheet, design review, failure log, crossings, the offset record and the plots (generated by make) |
