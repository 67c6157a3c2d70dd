# Crossings

The sign-off corners put slow devices with low supplies, cold and high passives, and fast devices
with high supplies, hot and low passives. The specification's ranges allow every other
combination too, so each block's shortest bench was run once, outside CI, at six crossings:

| Crossing | Devices | VDD | VDDA | Temperature | Resistors and capacitors |
|---|---|---|---|---|---|
| ss_cold_high | ss | 1.9 V | 3.6 V | -40 C | high |
| ff_hot_low | ff | 1.7 V | 3.0 V | 85 C | low |
| ff_passives_high | ff | 1.9 V | 3.6 V | 85 C | high |
| ss_passives_low | ss | 1.7 V | 3.0 V | -40 C | low |
| ss_hot | ss | 1.7 V | 3.0 V | 85 C | high |
| ff_cold | ff | 1.9 V | 3.6 V | -40 C | low |

The runs used `signoff sim` with a scratch configuration that includes signoff/hensta.toml and
adds these corners. The output stage is simulated from its extracted layout except in the
output_loops runs, which used its schematic (`--schematic`). Most runs were made with the
summing mirror at W 20 L 12; the mirror then went to W 10 L 8 because of what the settle runs
found, and only the low-range settle runs and the sign-off corners were repeated after that.

## Results

| Bench | Figure | ss_cold_high | ff_hot_low | ff_passives_high | ss_passives_low | ss_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| dac_cell | cell margin, mV (limit 50) | 158.7 | 259.7 | 161.0 | 154.3 | 235.0 | 255.0 |
| output_loops | replica phase margin, deg (45) | 59.0 | 59.5 | 61.7 | 57.9 | 61.3 | 58.6 |
| stability | worst phase margin, deg (45) | 66.1 | 55.6 | 64.9 | 56.2 | 63.6 | 58.3 |
| stability | gain-4 crossover with 20 pF, MHz | 2.13 | 2.79 | 1.84 | 3.26 | 1.85 | 3.26 |
| settle | gain 4, us (1.0) | 0.503 | 0.395 | 0.581 | 0.334 | 0.579 | 0.336 |
| settle | gain 2, us (0.5) | 0.316 | 0.495 | **0.744** | 0.345 | 0.395 | 0.404 |
| settle, mirror W 10 L 8 | gain 2, us (0.5) | 0.213 | 0.206 | 0.278 | not run | 0.218 | not run |
| settle | gain-4 tail ratio (1.25) | 1.04 | 1.20 | 1.06 | 1.04 | 1.00 | 1.09 |

The dac_cell figures at ss_cold_high, ff_passives_high and ff_cold are from the design before the
steering switches were widened (W 1); the others are after (W 4). The transfer bench met
function_corners (4 LSB) at every crossing: 1.47, 1.48, 0.96, 2.01, 0.88 and 2.17 LSB in the
order of the table, each worst at code 255, where the DAC's full scale runs 0.6 to 0.8 % high.

## What the crossings found

**DAC cell at ss_hot.** With W 1 steering switches the cascode was only 45.6 mV above saturation,
against the project's 50 mV row. The cascode's gate is at VSS, so its margin is roughly its own
threshold less the common node's voltage, which the lvt switch sets. Slow devices at 85 C lower
the cascode's threshold while the switch still needs its overdrive for 16 uA. Switches of W 4
give 235 mV there, and the case is kept as the project row dac_headroom_hot (slow corner at 85 C).

**Low-range settling with fast devices, high passives and 85 C.** With the summing mirror at
W 20 L 12 the falling step to code 10 on gain 2 undershot to about 30 mV against its final 51 mV
and then recovered over about 0.4 us with a slow overshoot, so it settled in 0.744 us against
the 0.5 us limit, and in 0.495 us at ff_hot_low. The sign-off run then showed the same at the
fast corner (0.527 us). The mirror's larger gate area had put PD's pole close enough to make the
loop ring after a large step; at W 10 L 8 the crossing settles in 0.278 us. A row cannot set the
passives' corner apart from the devices', so the case is kept as the project row
settle_low_hot_low_supply at ff_hot_low, where the same mechanism showed.

**Slow tails on gain 4.** At ss_cold_high, ff_passives_high and ss_hot the last part of both steps
has a time constant near 0.15 us instead of the 0.03 us seen elsewhere, so high-range settling
reaches 0.58 us, inside the 1.0 us limit but at the 0.6 us stretch figure.

## Stress at the crossings

The stress bench and the stress_iref_late bench (both supplies up before IREF arrives) were run
once at each crossing, at VDDA 3.0 and 3.6 V, with the kit cells simulated from their extracted
layouts and the output stage extracted (`signoff sim` with the scratch configuration). The
figures are the project rows stress_own and stress_iref_late (every device outside the kit's
standard cells) and, in the last column, the locked stress row (every device). The limit for all
is 1.98 V.

| Crossing | stress_own, 3.0 / 3.6 V | stress_iref_late, 3.0 / 3.6 V | stress, every device | Worst device of the project's own |
|---|---|---|---|---|
| ss_cold_high | 1.980 / 1.980 V | 1.926 / 1.926 V | 2.336 V | B1's switch, gate to well as the reset pulls B1_B past VSS |
| ff_hot_low | 1.739 / 1.947 V | 1.741 / 1.883 V | 2.019 V | MP1 in the falling step at 48 us |
| ff_passives_high | 1.957 / 1.957 V | 1.958 / 1.958 V | 2.214 V | DAC switch gates, lines past VDD at their edges |
| ss_passives_low | 1.835 / 1.933 V | 1.795 / 1.930 V | 2.166 V | MP1 at 48 us; MP2R as the amplifier wakes with IREF last |
| ss_hot | 1.731 / 1.945 V | 1.725 / 1.892 V | 2.059 V | MP1 in the falling step at 48 us |
| ff_cold | 1.975 / 1.975 V | 1.978 / 1.973 V | 2.330 V | DAC switch gates, lines past VDD at their edges |

Every figure of the project's own is under the limit, but the DAC's switch gates have almost no
margin at the cold crossings. They see VDD, 1.9 V there, plus the lines' overshoot past VDD or VSS
at their edges (B1_B 0.08 V under VSS at the reset). MP1 in the falling step from code 255 to 10
on gain 2 rose from 1.895 to 1.957 V at ff_hot_low with the design changes before the IREF-late
work, and the landed design gives 1.947 V there.

An earlier pass with the design before the IREF-late changes found MAPC at 1.985 V at
ss_cold_high on VDDA 3.0 V: as VDD passed about 1.16 V, VCLA swapped from VMID to VCL and NA was
kicked from 1.48 to 2.15 V while GN was still at VSS. The swap now follows the bias sense, which
flips as the VAP replicas start, and MAPC now sees at most 1.80 V there in the first 34 us (the same run as the table). That pass also had
NSC2 at 2.02 V at ff_cold before the VDDA-side sinks' middle nodes had their 50 fF (see the design
failures). The kit cells' own figure (2.02 to 2.34 V) is the locked row's, out of reach as recorded
in the design review.
