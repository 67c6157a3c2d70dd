# Hensta datasheet

Hensta is an 8-bit voltage-output DAC for a SKY130 microcontroller. A current-steering DAC of 255
pfet_01v8 units on VDD makes 0 to 0.65 V across a res_high_po load. A two-stage Miller amplifier
and a stacked push-pull output stage on VDDA then drive the pin with a gain of 2 (0 to 1.3 V) or
4 (0 to 2.6 V). Only 1.8 V devices are used. Every device that touches VDDA sits in a two-high
stack whose middle node is held near VDDA/2 by dynamic bias, so that no device the IP designs
sees more than its 1.98 V rating in any power state of the stress bench. The kit's own logic cells
exceed it at their internal stack nodes, so the stress row is not met (see Results).

The code is registered on the rising edge of CLK. The three MSBs are decoded to seven
thermometer lines ahead of the register and the five LSBs drive binary lines, so every switch
line comes straight from a flop.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VDD | supply | 1.7 to 1.9 V | logic, DAC, amplifier input stage |
| VDDA | supply | 3.0 to 3.6 V | amplifier second stage, output stage, ladder |
| VSS | ground | | |
| IREF | input | VDD | bias current into the pin, 10 uA nominal, from the microcontroller's 1.2 V bandgap across a res_high_po of W 1 um and L 368.25 um (120.0 kOhm), the DAC load's width and model (see Reference current) |
| CLK | input | VDD | registers CODE and RANGE on its rising edge |
| RST_N | input | VDD | asynchronous reset, active low: code 0, gain 2 |
| CODE0 to CODE7 | input | VDD | code, CODE7 is the MSB |
| RANGE | input | VDD | 0 selects gain 2 (0 to 1.3 V), 1 selects gain 4 (0 to 2.6 V) |
| OUT | output | VDDA | DAC output, for up to 20 pF in parallel with 10 kOhm |

## Reference current

The DAC's unit current is IREF/20 and VDAC is that current across a res_high_po load, so full
scale is the product of IREF and the load's sheet resistance. The microcontroller must make IREF
from its 1.2 V bandgap across a res_high_po resistor of the load's width, and copy that current
into the pin. The sheet resistance and its temperature coefficient then cancel, and full scale is
12.75 x 1.2 V x R_load / R_ref at every corner. Every absolute figure in this datasheet was
simulated with IREF made this way (the benches' stimulus).

| Resistor | Device | W | L | tt | slow | fast |
|---|---|---|---|---|---|---|
| IREF resistor, in the microcontroller | res_high_po | 1 um | 368.25 um | 120.0 kOhm | 131.3 kOhm | 106.9 kOhm |
| DAC load (XRL in hensta_dac) | res_high_po | 1 um | 14.47 um | 5.08 kOhm | 5.56 kOhm | 4.52 kOhm |

The resistances come from an operating point of the two resistors alone at each sign-off corner,
its temperature included. The IREF that results is 10.00 uA at tt, 9.14 uA at slow and 11.23 uA
at fast. The two resistors must stay the same width, and so the same model. If the load is
redrawn at one of the kit's drawable widths, which Magic extracts as that width's own model
(res_high_po_1p41, for example) with its own corner spread, the IREF resistor must move to that
width too.

A fixed 10 uA would cost the full scale its tracking. A copy of the dac_lines bench (hensta_dac
alone, schematic) with IDAC fed from a fixed 10 uA source gives a VDAC full scale of 0.709 V at
slow and 0.577 V at fast against 0.648 V at tt, one run at each corner. That is +24 LSB at slow
and -28 LSB at fast on either range, against the 4 LSB of the transfer-error row. The load alone
predicts the same, because it is 9.5 % high at slow and 11.0 % low at fast.

## Operating conditions

| Quantity | Min | Typical | Max |
|---|---|---|---|
| VDD | 1.7 V | 1.8 V | 1.9 V |
| VDDA | 3.0 V | 3.3 V | 3.6 V |
| Temperature | -40 C | 27 C | 85 C |
| IREF | 9.14 uA (slow) | 10.00 uA | 11.23 uA (fast) |
| Load | | 10 kOhm in parallel with 5 to 20 pF | |
| CLK | | | 50 MHz (the logic's timing closure) |

The sign-off corners are tt (tt, 1.8 V, 3.3 V, 27 C), slow (ss, 1.7 V, 3.0 V, -40 C, resistors
and capacitors high) and fast (ff, 1.9 V, 3.6 V, 85 C, low).

The supplies may come up and go down in any order, each ramping over 10 us or longer, as in the
stress bench; much faster ramps take devices of the amplifier and the output stage past the 1.98 V
rating. IREF may flow before VDD is up, and it may also arrive after both supplies, ramping in over
1 us as in the stress_iref_late bench; until it arrives, a bias sense on VDD holds the class-AB
middle nodes at VMID and OUT stays near VSS. Faster ramps after both supplies take the amplifier's
enable sink past 1.98 V at fast, and slower ramps take its input pair and tails past it. IREF may
go down only after VDD, and once it has gone it may return only after VDDA has gone down as well:
restoring it while VDDA is up, with VDD up or down, takes devices of the output stage past 1.98 V.
Start-up is timed from the later of the supplies and IREF; the figures below have 10 us ramps and
code 128 on gain 4 loaded 1.5 us after the later supply. A full-scale code and faster ramps take
longer, because the DAC's gate line IDAC charges from IREF alone.

## Results

Every figure below comes from one whole CI run (`make test` on a clean clone), except where a
row names another run. "Schematic" means every block as its SPICE netlist with junction areas,
except the output stage, which is simulated from its extracted layout. "Model" figures come from
the Verilog-A model with parameters taken from the schematic at that corner. Each cell holds the
worst value over the row's parameters at that corner (load, gain, VDDA, samples).

| Row | Limit | tt | slow | fast | Bench | Source |
|---|---|---|---|---|---|---|
| Transfer error, typical | 2 LSB | 0.25 LSB | | | transfer | schematic |
| Transfer error, corners | 4 LSB | 0.25 LSB | 0.32 LSB | 0.24 LSB | transfer | schematic |
| Line weights | 0.5 LSB | 0.03 LSB | 0.04 LSB | 0.005 LSB | transfer | schematic |
| Settling, high range (10 to 255 and back) | 1.0 us | 0.380 us | 0.479 us | 0.280 us | settle, gain 4 | schematic |
| Settling, low range | 0.5 us | 0.163 us | 0.242 us | 0.172 us | settle, gain 2 | schematic |
| Settling, low range at 1.7 V, 3.0 V, 85 C | 0.5 us | | | 0.175 us | settle, gain 2 | schematic |
| Tail ratio of the two high-range steps | 1.25 | 1.05 | 1.07 | 1.15 | settle, gain 4 | schematic |
| Phase margin, 5 and 20 pF | 45 deg | 70.0 deg | 75.7 deg | 63.8 deg | stability | schematic |
| Replica loop phase margin | 45 deg | 60.3 deg | 61.3 deg | 59.6 deg | output_loops | extracted |
| Offset, mean plus or minus three sigma of 30 samples | 25 mV | -9.9 to 13.7 mV | -11.1 to 16.1 mV | -9.1 to 12.2 mV | offset | schematic |
| Offset, 200 samples (mc-sweep) | 25 mV | -9.7 to 15.4 mV | | | offset | schematic, recorded before this design's output-stage changes and not rerun |
| DNL, 99th percentile of 200 instances | 0.5 LSB | | 0.27 LSB | | dnl | model |
| INL, 99th percentile of 200 instances (stretch) | 1.0 LSB | | 0.32 LSB | | dnl | model |
| Model against transistors, settling | 15 % | 0.1 % | 1.4 % | 0.6 % | model | model and schematic |
| Start-up, either supply first (code 128, gain 4, loaded 1.5 us after the later supply, 10 us ramps) | 10 us | 1.92 us | 2.86 us | 1.82 us | startup | schematic |
| Start-up, IREF after the later supply (the same code, load time and ramps) | 10 us | 5.76 us | 6.27 us | 5.24 us | startup | schematic |
| Largest voltage across a device | 1.98 V | 2.19 V, open | 2.17 V, open | 2.21 V, open | stress | schematic, kit cells extracted |
| Largest voltage across a device outside the kit's cells | 1.98 V | 1.94 V | 1.92 V | 1.96 V | stress | schematic, kit cells extracted |
| The same, IREF after both supplies | 1.98 V | 1.91 V | 1.91 V | 1.96 V | stress_iref_late | schematic, kit cells extracted |
| VMID against VDDA/2 | 50 mV | 25.4 mV | 22.0 mV | 42.9 mV | stress | schematic |
| DAC cell margin above saturation | 50 mV | 277 mV | 236 mV (182 mV at 85 C) | 235 mV | dac_cell | schematic |
| Power, code 128, gain 4 | 2.5 mW | 1.58 mW | | | power | schematic |
| Logic bench and reset test | 0 failures | 0 | | | logic | RTL |
| Logic netlist over all codes and reset | 0 failures | 0 | 0 | 0 | logic_codes | routed netlist, kit cells extracted |
| Routed logic, violations | 0 | 0 | | | flow | routed |
| Routed logic, setup slack, 5 % derate | 0 ns | | 7.71 ns | 9.19 ns | flow | routed |
| Routed logic, hold slack, 5 % derate | 0 ns | | 0.532 ns | 0.158 ns | flow | routed |

The slow corner's unit-cell sigma in the dnl bench is 1.04 to 1.13 % (64 cells, two seeds). One row
is open. The stress row fails at every corner, set by the internal stack nodes of the logic's kit
cells (nor3_1, and3_1 and or3_1 of the decoder), which are out of reach with this kit's cells
(doc/design_review.rst records the three attempts). Under the operating conditions above, every
device outside them stays under the 1.98 V rating. Start-up is slowest when IREF arrives last,
because the fold sinks follow IREF through a 100 kOhm gate filter and the DAC's gate line charges
from IREF.

## Model

model/hensta.va (module hensta_model, pins D0 to D7, OUT and VDAC) is the model for system
simulation. The model bench sets its parameters from block runs of the schematic at each corner,
and these are the values it took in the CI run. The line errors are all under 0.003 % without
mismatch, so they are left out here. The rising step takes its loop at code 251 and the falling
step at code 14, where each step's tail begins.

| Parameter | tt | slow | fast |
|---|---|---|---|
| vunit (one LSB at VDAC) | 2.539 mV | 2.538 mV | 2.540 mV |
| gain_err | -0.055 % | -0.059 % | -0.049 % |
| offset (at OUT) | 2.31 mV | 3.17 mV | 1.88 mV |
| slew_rate, rising | 13.5 V/us | 10.9 V/us | 17.2 V/us |
| slew_rate, falling | 14.4 V/us | 11.6 V/us | 18.4 V/us |
| fc at code 251 | 2.72 MHz | 2.32 MHz | 3.30 MHz |
| pm at code 251 | 82.1 deg | 85.4 deg | 77.9 deg |
| fc at code 14 | 2.70 MHz | 2.36 MHz | 3.12 MHz |
| pm at code 14 | 80.7 deg | 83.9 deg | 77.0 deg |
| Settling 10 to 255, model and transistors | 0.381, 0.380 us | 0.479, 0.479 us | 0.279, 0.280 us |
| Settling 255 to 10, model and transistors | 0.364, 0.364 us | 0.454, 0.461 us | 0.273, 0.271 us |

For random line errors, give each line an error drawn with a sigma of 1.1 % divided by the
square root of its unit count (the dnl bench's unit sigma at slow).

## Curves

![Transfer error](transfer_error.png)

Transfer error at OUT against the ideal line, in LSB of the range, at the transfer bench's codes
at tt, slow and fast (schematic, output stage extracted; `make datasheet`).

![INL and DNL](linearity.png)

INL and DNL of the 200 model instances of the dnl bench at slow (model; `make linearity`).

![Settling](settling.png)

Settling from code 10 to 255 and back on gain 4 at tt with 20 pF and 10 kOhm, with the 5 mV band
and the settling time marked (schematic, output stage extracted; `make datasheet`).

![Loop gain](loop_gain.png)

Loop gain at FB by Tian's method at code 128, gain 4, 20 pF and 10 kOhm at tt (schematic, output
stage extracted; `make datasheet`).

![Layout core](hensta_output_layout.png)

The drawn output stage and its dynamic bias (`make doc/hensta_output_layout.png`).

## Output range

The output range was measured with the swing bench (`signoff sim signoff/hensta.toml swing` at
each corner on the design of the last CI run, schematic with the output stage extracted, 10 kOhm
load). It holds the code lines at code 0 on gain 2 and at code 255 on gain 4. The stage was not driven past code 255, so
the top row is the range the codes reach and not the stage's own limit.

| | tt | slow | fast |
|---|---|---|---|
| OUT at code 0, gain 2 | 13.0 mV | 5.2 mV | 30.9 mV |
| OUT at code 255, gain 4 | 2.590 V | 2.590 V | 2.592 V |
| VDDA minus OUT at code 255 | 0.710 V | 0.410 V | 1.008 V |

Near 0 V the output does not reach the ideal 0 V. With the 10 kOhm load the last few
microamperes that the P side of the output stage keeps flowing set the floor, which is highest at
fast (30.9 mV, 6.1 LSB of the low range).

## Power

At tt, code 128 on gain 4 with 10 kOhm and 20 pF, Hensta takes 1.58 mW (power bench, CI run,
schematic). VDD supplies 185 uA (0.333 mW) and VDDA 377 uA (1.24 mW), of which 130 uA flows into
the 10 kOhm load at OUT = 1.30 V.

## Area

Only the output stage and its dynamic bias are drawn. Its layout covers 31,401 um2 (the area
figure of signoff/hensta_output.toml in the CI run), up from 26,150 um2 before the wake-up pilot,
the G2N ceiling and the VDDA-last bypass were added. The other blocks are estimated by
hensta/area.py, which adds up each device's footprint from the netlists before any routing.

| Block | Area, um2 | Source |
|---|---|---|
| hensta_output | 31,401 | drawn |
| hensta_amp | 17,942 | device estimate |
| hensta_dac | 11,455 | device estimate |
| hensta_ladder | 9,040 | device estimate |
| hensta_bias | 5,920 | device estimate |
| hensta_divider | 796 | device estimate |
| hensta_logic | 2,311 | routed by the flow in the CI run (die area, 1,783 um2 of cells with the clock tree, hold delays, fill and taps) |

The same estimate gives the output stage 6,818 um2, so the drawn core came out about 4.6 times
its device area, mostly in the routing channel. With that factor the analog blocks not yet
drawn would take about 0.21 mm2 and the whole IP about 0.24 mm2, well over the 0.06 mm2 the plan
allows. The area budget is not
met and will need a denser floorplan than the output stage's two rows and channel.
