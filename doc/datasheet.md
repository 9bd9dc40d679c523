# Osalume reference buffer datasheet

Osalume is a unity-gain buffer on SKY130 for the column ramp and reference line of a CMOS image sensor. It drives 500 pF, or 1 nF with its range pin high, settles a 0.5 V step to 1% in under 1.7 us, and draws 186 uA at 1.8 V in the 1 nF range. Between frames it is powered down to under 1 uA with its output at high impedance, and it wakes in under 1.4 us.

The amplifier has four inverting stages in unity-gain feedback and a single Miller capacitor, Cm, from the output to the first stage's output. A series RC load on the third stage, a MIM capacitor Ca with an active triode resistor Ra, and two common-source feedforward stages, FF1 and FF2, cancel the two pole-zero pairs that four stages would otherwise leave inside the loop's bandwidth.

```
                 +------------------------ Cm ---------------------------+
                 |                                                       |
inp --+  +-------v--+  v1   +--------+  v2   +--------+  gp  +-----------+-+
      +->| stage 1  |------>| stage 2|------>| stage 3|--+-->|  output     |
fb  --+  | folded   |   |   |  NMOS  |       |  PMOS  |  |   |  Monticelli |--+-- out
         | cascode  |   |   |   CS   |       |   CS   |  Ca  |  class AB   |  |
         +----+-----+   |   +--------+       +--------+  |   |             |  line
              | d       |                          Ra to vdd |             |
              |         +------------ FF2: NMOS CS, gate v1, drain out --->|
              +---------------------- FF1: NMOS CS, gate d, drain gn ----->|
                                                              +-------------+
```

The 1 nF range adds a second finger to stage 3, FF1, FF2, the output devices and the floating class-AB pair, and a second Ra-Ca branch, so that the loop's bandwidth and margin stay nearly the same with twice the line.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V, and ground |
| inp | input | level to buffer, 0.8 V to 1.3 V |
| fb | input | inverting input, tied to out at the load |
| out | output | line drive, high impedance in power-down |
| ibias | input | 10 uA sunk into an NMOS diode, also in power-down |
| pd | input | power-down, high is down |
| range | input | high selects the 1 nF range |
| trim7 to trim0 | input | offset trim code, 128 (trim7 high, the rest low) at mid-scale |
| decide | input | high during a calibration decision: the fb device's gate moves from fb to inp and the loop opens |
| azero | input | high while the comparator auto-zeroes |
| cmp | output | the comparator's decision, CMOS levels, valid at the end of a decision window and low outside it |

The top cell is `.subckt osalume vdd vss inp fb out ibias pd range trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 decide azero cmp`. Tie fb to out at the far end of the line, so that the line's series drop stays inside the loop. Outside a calibration, hold decide and azero low and the code at the value that the calibration found, or at 128 untrimmed.

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply, vdd | 1.62 | 1.8 | 1.98 | V |
| Temperature | -20 | 27 | 85 | C |
| Bias current into ibias | | 10 | | uA |
| Input level, inp | 0.8 | | 1.3 | V |
| Line, range low | | 500 | | pF |
| Line, range high | | 1000 | | pF |

The corners are the specification's five (tt at 1.8 V and 27 C; ss at 1.62 V and -20 C or 85 C; ff at 1.98 V and -20 C or 85 C, with resistors and capacitors moved with the transistors) and three crossings: ss at 1.62 V and -20 C with low passives (ss_cold_lowrc), ff at 1.62 V and 85 C (ff_hot_lowv), and ff at 1.98 V and -20 C with high passives (ff_cold_highrc). The input must stay above the lowest level that the inrange bench finds (0.6 V at tt), and the pd and range pins are static levels between 0 V and vdd.

## Electrical characteristics

Each row is a row of the specification or of the project, judged by `signoff run signoff/osalume.toml`. Min and max are over the eight corners (or over the 30 mismatch samples, where the row has samples), and typ is the tt figure (both ranges where the row has both). "Extracted core" means the drawn core from its capacitance-only extraction by Magic with the bias as schematic, which is what each run folder's cells.spice holds. "Model" means the Python model, whose parameters come from block simulations of that same netlist at the same corner.

<!-- characteristics: written by scripts/datasheet_table.py -->
Figures from the sign-off run of signoff/osalume.toml at commit e7cdfdf on 2026-12-24, which ended SIGNOFF PASS.

| Row | Figure | Min | Typ | Max | Limit | Unit | From | Note |
|---|---|---|---|---|---|---|---|---|
| ugb_500p | Unity-gain bandwidth, 500 pF range and load | 1.27 | 1.54 | 1.87 | ≥ 1 | MHz | extracted core |  |
| ugb_1n | Unity-gain bandwidth, 1 nF range and load | 1.23 | 1.49 | 1.79 | ≥ 0.6 | MHz | extracted core |  |
| pm_500p | Phase margin, 500 pF range and load | 68.7 | 82.1 | 89.2 | ≥ 55 | deg | extracted core |  |
| pm_1n | Phase margin, 1 nF range and load | 72.0 | 83.2 | 89.4 | ≥ 55 | deg | extracted core |  |
| gain_500p | Open-loop DC gain, output at 0.9 V, 500 pF range | 117 | 122 | 123 | ≥ 85 | dB | extracted core |  |
| gain_1n | Open-loop DC gain, output at 0.9 V, 1 nF range | 117 | 122 | 123 | ≥ 85 | dB | extracted core |  |
| stable_500p | Output peak-to-peak over the last 1 us of each settled level, 500 pF range and load | 1e-08 | 9.53e-06 | 7.42e-05 | ≤ 0.5 | mV | extracted core |  |
| stable_1n | Output peak-to-peak over the last 1 us after wake-up, 1 nF range and load | 1e-08 | 7e-08 | 7e-08 | ≤ 0.5 | mV | extracted core |  |
| wake_1n | Wake-up from power-down to 1% of 0.9 V, output from 0 V, 1 nF range and load | 0.940 | 1.09 | 1.34 | ≤ 20 | us | extracted core |  |
| settle_up | 1% settling of a 0.8 V to 1.3 V step, 500 pF range and load | 1.17 | 1.39 | 1.66 | ≤ 3 | us | extracted core |  |
| settle_down | 1% settling of a 1.3 V to 0.8 V step, 500 pF range and load | 1.27 | 1.30 | 1.56 | ≤ 3 | us | extracted core |  |
| input_range | Lowest input that the buffer follows within 5 mV | 0.600 | 0.600 | 0.600 | ≤ 0.8 | V | extracted core |  |
| pd_current | Supply current in power-down at 85 C, both ranges | 0.0047 | 0.0307 / 0.0307 | 0.216 | ≤ 1 | uA | extracted core |  |
| pd_output | Output pin current in power-down at 85 C, both ranges, line held at 0 V and at 1.3 V | 0.0019 | 0.0117 / 0.0117 | 0.0689 | ≤ 1 | uA | extracted core |  |
| active_current | Active supply current, 1 nF range, settled at 0.9 V | 186 | 186 | 186 | ≤ 1000 | uA | extracted core | tt |
| function_tt | Whole buffer from power-down, largest settled error against the input, both ranges, typical | 0.267 | 0.269 / 0.267 | 0.269 | ≤ 5 | mV | extracted core |  |
| function | Whole buffer from power-down, largest settled error against the input, both ranges | 0.211 | 0.269 / 0.267 | 0.394 | ≤ 5 | mV | extracted core |  |
| model_settling | Model against transistors, 1% settling time, worse of both step directions | 2.79 | 8.59 | 9.06 | ≤ 15 | % | model against extracted core |  |
| noise_10k | Input-referred noise at 10 kHz, from .noise | 41.4 | 45.8 | 52.0 | ≤ 60 | nV/rtHz | extracted core | stretch |
| offset_sigma | Untrimmed input offset, sigma of 30 mismatch samples | 1.78 | 1.78 | 1.78 | ≤ 2 | mV | extracted core | tt, sigma of 30 samples, stretch |
| out_headroom_p | Room under the PMOS class-AB stack (vdd less the source-gate voltages of MP and the floating PMOS) | 0.215 | 0.707 / 0.707 | 1.24 | ≥ 0.15 | V | extracted core | project row |
| out_headroom_n | Room over the NMOS class-AB stack (vdd less the gate-source voltages of MN and the floating NMOS) | 0.300 | 0.576 / 0.576 | 0.872 | ≥ 0.15 | V | extracted core | project row |
| out_gate_gap | gp above gn at the quiescent point | 0.348 | 0.727 / 0.723 | 1.13 | ≥ 0.15 | V | extracted core | project row |
| out_quiescent_p | MP quiescent current, main device and range fingers, read from a replica of each source switch at its drain voltage | 44.8 | 59.7 / 123 | 143 | ≥ 30, ≤ 400 | uA | extracted core | project row |
| out_quiescent_n | MN quiescent current, main device and range fingers, read from a replica of each source switch at its drain voltage | 40.4 | 54.3 / 111 | 143 | ≥ 30, ≤ 400 | uA | extracted core | project row |
| ra_value | Ra's channel resistance from a replica at vra with 1 mV across it, inside the span where the macromodel keeps the inner loop damped | 45.0 | 51.0 | 68.6 | ≥ 30, ≤ 90 | kOhm | extracted core | project row |
| loop_break | Gain against fb and against the source agree at 0.1 Hz, where the 1 TH and 1 F break is transparent | 2.62e-05 | 2.62e-05 | 2.62e-05 | ≤ 0.1 | dB | extracted core | tt range_1n=0, project row |
| out_quiescent_p_mismatch | MP quiescent current in each of 30 mismatch samples | 38.2 | – | 143 | ≥ 30, ≤ 400 | uA | extracted core | 30 samples at each of 8 corners and ranges, project row |
| out_quiescent_n_mismatch | MN quiescent current in each of 30 mismatch samples | 33.7 | – | 143 | ≥ 30, ≤ 400 | uA | extracted core | 30 samples at each of 8 corners and ranges, project row |
| pm_500p_mismatch | Phase margin, 500 pF range, in each of 30 mismatch samples | 62.4 | – | 74.9 | ≥ 55 | deg | extracted core | 30 samples at each of 2 corners and ranges, project row |
| pm_1n_mismatch | Phase margin, 1 nF range, in each of 30 mismatch samples | 66.9 | – | 77.7 | ≥ 55 | deg | extracted core | 30 samples at each of 2 corners and ranges, project row |
| range_change_active | Settled error against the input 10 us after each edge of the range pin, changed while active, 500 pF line | 0.201 | 0.256 | 0.377 | ≤ 5 | mV | extracted core | project row |
| model_ugb_500p | Unity-gain bandwidth into 500 pF from the model, at the loop bench's 0.9 V | 1.26 | 1.54 | 1.86 | ≥ 1 | MHz | model | project row |
| stable_500p_mismatch | Output ripple after each settle step, 500 pF, in each of 30 mismatch samples | 2e-08 | – | 0.000304 | ≤ 0.5 | mV | extracted core | 30 samples at each of 2 corners and ranges, project row |

Peak supply current after the power-down pin falls, 1 nF range and load, line from 0 V (wake bench, extracted core):

| Corner | Peak (mA) |
|---|---|
| tt | 5.83 |
| ss_cold | 4.94 |
| ss_hot | 4.40 |
| ff_cold | 7.14 |
| ff_hot | 5.74 |
| ss_cold_lowrc | 5.20 |
| ff_hot_lowv | 5.20 |
| ff_cold_highrc | 6.34 |

Range pin changed while active, 500 pF line, input at 0.9 V: the output's largest excursion from the input after each edge, and its mean error over the last microsecond before the next (range bench, extracted core):

| Corner | 0 to 1: high, low (mV) | settled (mV) | 1 to 0: high, low (mV) | settled (mV) |
|---|---|---|---|---|
| tt | 5.43, -7.81 | -0.254 | 5.57, -4.80 | -0.256 |
| ss_cold | 7.14, -14.9 | -0.199 | 7.74, -4.32 | -0.202 |
| ss_hot | 4.77, -8.86 | -0.372 | 7.02, -5.08 | -0.377 |
| ff_cold | 5.57, -6.57 | -0.200 | 4.92, -4.94 | -0.201 |
| ff_hot | 3.74, -3.75 | -0.224 | 5.74, -5.12 | -0.227 |
| ss_cold_lowrc | 8.22, -14.7 | -0.199 | 7.74, -5.29 | -0.202 |
| ff_hot_lowv | 3.99, -4.02 | -0.202 | 5.30, -4.78 | -0.205 |
| ff_cold_highrc | 5.06, -6.71 | -0.200 | 5.02, -4.29 | -0.201 |

The model against the transistors, 500 pF range (model bench; loop figures at 0.9 V, the model's settling from its own large-signal step, the transistors' from the settle bench's step on the extracted core):

| Corner | UGB (MHz) model, transistors | PM (deg) model, transistors | Up (us) model, transistors | Down (us) model, transistors | Error (%) |
|---|---|---|---|---|---|
| tt | 1.54, 1.54 | 82.8, 82.1 | 1.40, 1.39 | 1.41, 1.30 | 8.59 |
| ss_cold | 1.41, 1.42 | 80.8, 80.2 | 1.65, 1.65 | 1.66, 1.56 | 6.47 |
| ss_hot | 1.26, 1.27 | 83.2, 82.6 | 1.70, 1.66 | 1.62, 1.50 | 7.94 |
| ff_cold | 1.86, 1.87 | 82.5, 81.6 | 1.22, 1.17 | 1.22, 1.28 | 4.43 |
| ff_hot | 1.55, 1.55 | 77.7, 76.7 | 1.41, 1.39 | 1.41, 1.33 | 5.97 |
| ss_cold_lowrc | 1.84, 1.84 | 69.5, 68.7 | 1.35, 1.26 | 1.34, 1.27 | 6.66 |
| ff_hot_lowv | 1.52, 1.52 | 72.3, 71.3 | 1.49, 1.46 | 1.50, 1.46 | 2.79 |
| ff_cold_highrc | 1.42, 1.42 | 89.8, 89.2 | 1.53, 1.51 | 1.53, 1.41 | 9.06 |
<!-- characteristics: end -->

## Typical curves

The curves are drawn by `python3 scripts/datasheet_plots.py build/signoff/osalume/spec doc/plots` from the same sign-off run as the tables above, on the extracted core.

Loop gain and phase, 500 pF range, at tt and at the corner with the least phase margin:

![Loop gain, 500 pF range](plots/loop_500p.png)

Loop gain and phase, 1 nF range:

![Loop gain, 1 nF range](plots/loop_1n.png)

The 0.8 V to 1.3 V step and back, 500 pF range, at tt and at the corner that settles slowest:

![Step response](plots/step.png)

Wake-up from power-down into 1 nF, output from 0 V, with the supply current:

![Wake-up](plots/wake.png)

Input-referred noise density at tt and ss_hot, from .noise:

![Noise density](plots/noise.png)

Untrimmed input offset over 30 mismatch samples at tt:

![Offset histogram](plots/offset.png)

## Power-down and wake-up

With pd high, the bias switches off every mirror, the core clamps v1, d, gp and gn so that neither output device conducts, and out floats. Supply and output pin currents then stay under the 1 uA limits up to 85 C, as the table shows. When pd falls, the clamps release and the output slews from wherever the line was left. The wake bench starts the line at 0 V, which is the longest slew that you can meet. The supply current peaks at 4.4 mA to 7.1 mA over the corners while the output charges the line, as the table in the characteristics section shows, and it falls back to the active current once the output has settled.

## Changing range while active

The range pin switches fingers at their sources and gates, and the range bench toggles it while the buffer holds 0.9 V on a 500 pF line. The output is disturbed by up to 15 mV (at the slow, cold corners) and is back at its settled error well before the next edge, 10 us later, which the project row range_change_active holds under 5 mV. The table in the characteristics section gives the excursions at every corner. Change range between frames where you can, and change the line with it: the 500 pF range into 1 nF keeps only 54.9 deg to 59.2 deg of margin over the locked corners (the load sweep), and no row of the specification covers it.

## The model

The Python model (model/osalume_model.py) is the buffer's nodal small-signal equations, (G + sC) v = b_inp v(inp) + b_fb v(fb), over the nodes v1, d, v2, gp, m, gn and out, stage 1's folding nodes and the floating pair's gates, with the 1 nF range's extra nodes. Its conductances, transconductances and capacitances are measured at each corner from the netlist that the sign-off run simulates (model/blocks.py): a current is injected into each node in turn with the loop closed at DC, and the measured impedance matrix is inverted. The named elements (gm2, gm3, Cm, Ca, Ra, gmp, gmn, FF1, FF2 and the rest) are read from that matrix, and what they leave over is kept as coupling, so that the model reproduces what was measured. A mode above 500 MHz, beyond what the block simulations resolve, that lands in the right half-plane is reflected into the left half-plane, and the bench prints how many were. The large-signal step adds the two limits that were measured with the input stepped and the loop open: the current that stage 1 can push into v1, which sets the slew rate through Cm, and the current that the output can push into the line.

The model bench (`model` in signoff/osalume.toml) prints the model's loop gain, bandwidth, phase margin, open-loop poles and zeros and both settling times, runs the settle bench's step on the transistors, and prints the error of the worse direction. The curve below is the tt run.

![Model against transistors](plots/model.png)

The model's bandwidth agrees with the loop bench's within 0.5% and its phase margin within 1 deg at every corner. Earlier cores showed a staircase during the falling step, because gn lost its damping while the floating NMOS was off and FF1 stepped back on as slewing ended. Ra and Ca are now split between gp and gn, and a keeper holds d up while stage 1 slews (doc/notes/class-ab-ringing.md). The extracted core still ends the falling step with an undershoot that rings back near 4 MHz at most corners, which the row settle_down_reversal keeps open.

The model also serves the load sweep from 100 pF to 2 nF in both ranges at the five locked corners (`make load-sweep`), which is too long for CI. Its record, doc/load-sweep.md, holds the model's figures at eight loads and the loop and settle benches on the extracted core at 200 pF, 1 nF and 2 nF. Every row with a limit is met at its own range and load. In the 500 pF range the transistors' phase margin falls to 54.9 deg to 59.2 deg into 1 nF and to 32 deg to 36 deg into 2 nF, so set the range pin to match the line. The model's bandwidth and margin follow the transistors within 1.1% and 0.8 deg at every spot check, but its settling time runs 15% to 50% longer than theirs in 17 of the 60 spot-check steps, all at loads heavier than the range's own, where the margin is low.

![Load sweep](plots/load_sweep.png)

## Layout

The drawn core measures 516.7 um by 84.3 um (43,555 um²). Stage 1 sits at the input end in a p-tap guard ring, the output devices at the other end, and the MIM arrays for Cm and Ca stand apart on the right. The bias stays a schematic. `signoff run signoff/osalume_core.toml` checks DRC in KLayout and Magic, LVS by Magic and Netgen, and the bandwidth row on the extraction at three corners.

![Core layout](osalume_core_layout.png)

## What was not run

- The bias block is not drawn, so its wiring capacitance and its mismatch against the core's mirrors are not in any figure.
- Extraction is capacitance only. Wire resistance, most of all in the supply and output straps that carry the line current, is not in any figure.
- Mismatch was run with 30 fixed-seed samples, at the corners that the project rows name. The offset sigma moves with the draw (1.58 mV to 1.78 mV in the records in doc/notes/offset.md).
- Noise is from .noise at 10 kHz and as a spectrum. No transient noise was run.
- Loads other than 500 pF and 1 nF are covered only by the model's load sweep and its transistor spot checks, at the five locked corners and not at the three crossings.
- Changing range while the input steps, and a range pin that is not at a rail, were not simulated.
