# Osalume reference buffer datasheet

Osalume is a unity-gain buffer on SKY130 for the column ramp and reference line of a CMOS image sensor. It drives 500 pF, or 1 nF with its range pin high, settles a 0.5 V step to 1% in under 1.7 us, and draws 226 uA at 1.8 V in the 1 nF range. Between frames it is powered down to under 1 uA with its output at high impedance, and it wakes in under 6 us without a current spike on the supply. An 8-bit offset trim with its calibration switches and comparator is built in, and the logic that runs its search comes next.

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

| Pin | Direction | Function | Levels |
|---|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V, and ground | |
| inp | input | level to buffer, 0.8 V to 1.3 V | analog |
| fb | input | inverting input, tied to out at the load | analog |
| out | output | line drive, high impedance in power-down | analog |
| ibias | input | 10 uA sunk into an NMOS diode, also in power-down | analog |
| pd | input | power-down, high is down | vdd, or the chip's digital supply at 1.62 V to 1.98 V whatever vdd is |
| range | input | high selects the 1 nF range | as pd |
| trim7 to trim0 | input | offset trim code, 128 (trim7 high, the rest low) at mid-scale | as pd |
| decide | input | high during a calibration decision: the fb device's gate moves from fb to inp and the loop opens | as pd |
| azero | input | high while the comparator auto-zeroes | as pd |
| cmp | output | the comparator's decision, valid at the end of a decision window and low outside it, so also in power-down | vss to vdd |

The top cell is `.subckt osalume vdd vss inp fb out ibias pd range trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 decide azero cmp`. Tie fb to out at the far end of the line, so that the line's series drop stays inside the loop. Outside a calibration, hold decide and azero low and the code at the value that the calibration found, or at 128 untrimmed. Every PMOS that a control pin drives is 0.5 um long, so a high level 0.36 V under vdd leaves it off: with the pins from 1.62 V and vdd at 1.98 V the power-down currents stay under 1 uA at 85 C (rows pd_current_logic_levels and pd_output_logic_levels). cmp swings to vdd, so logic on a lower supply must take it through an input that tolerates vdd, or read it only inside a window.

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
Figures from `signoff run signoff/osalume.toml` on the circuit, layout, model and benches of commit b4a6ae2.

| Row | Figure | Min | Typ | Max | Limit | Unit | From | Note |
|---|---|---|---|---|---|---|---|---|
| ugb_500p | Unity-gain bandwidth, 500 pF range and load | 1.10 | 1.36 | 1.66 | ≥ 1 | MHz | extracted core |  |
| ugb_1n | Unity-gain bandwidth, 1 nF range and load | 1.08 | 1.33 | 1.62 | ≥ 0.6 | MHz | extracted core |  |
| pm_500p | Phase margin, 500 pF range and load | 72.9 | 82.6 | 86.3 | ≥ 55 | deg | extracted core |  |
| pm_1n | Phase margin, 1 nF range and load | 74.4 | 82.9 | 86.4 | ≥ 55 | deg | extracted core |  |
| gain_500p | Open-loop DC gain, output at 0.9 V, 500 pF range | 116 | 120 | 121 | ≥ 85 | dB | extracted core |  |
| gain_1n | Open-loop DC gain, output at 0.9 V, 1 nF range | 116 | 120 | 121 | ≥ 85 | dB | extracted core |  |
| stable_500p | Output peak-to-peak over the last 1 us of each settled level, 500 pF range and load | 2.22e-06 | 1.81e-05 | 0.000427 | ≤ 0.5 | mV | extracted core |  |
| stable_1n | Output peak-to-peak over the last 1 us after wake-up, 1 nF range and load | 6e-07 | 1.42e-06 | 2.58e-06 | ≤ 0.5 | mV | extracted core |  |
| wake_1n | Wake-up from power-down to 1% of 0.9 V, output from 0 V, 1 nF range and load | 4.21 | 4.79 | 5.66 | ≤ 20 | us | extracted core |  |
| settle_up | 1% settling of a 0.8 V to 1.3 V step, 500 pF range and load | 1.15 | 1.33 | 1.60 | ≤ 3 | us | extracted core |  |
| settle_down | 1% settling of a 1.3 V to 0.8 V step, 500 pF range and load | 1.12 | 1.29 | 1.54 | ≤ 3 | us | extracted core |  |
| input_range | Lowest input that the buffer follows within 5 mV | 0.600 | 0.600 | 0.600 | ≤ 0.8 | V | extracted core |  |
| pd_current | Supply current in power-down at 85 C, both ranges | 0.0041 | 0.0256 / 0.0256 | 0.171 | ≤ 1 | uA | extracted core |  |
| pd_output | Output pin current in power-down at 85 C, both ranges, line held at 0 V and at 1.3 V | 0.0020 | 0.0120 / 0.0120 | 0.0700 | ≤ 1 | uA | extracted core |  |
| active_current | Active supply current, 1 nF range, settled at 0.9 V | 226 | 226 | 226 | ≤ 1000 | uA | extracted core | tt |
| function_tt | Whole buffer from power-down, largest settled error against the input, both ranges, typical | 0.234 | 0.235 / 0.234 | 0.235 | ≤ 5 | mV | extracted core |  |
| function | Whole buffer from power-down, largest settled error against the input, both ranges | 0.186 | 0.235 / 0.234 | 0.344 | ≤ 5 | mV | extracted core |  |
| model_settling | Model against transistors, 1% settling time, worse of both step directions | 5.18 | 7.33 | 7.33 | ≤ 15 | % | model against extracted core |  |
| noise_10k | Input-referred noise at 10 kHz, from .noise | 41.7 | 46.0 | 52.2 | ≤ 60 | nV/rtHz | extracted core | stretch |
| offset_sigma | Untrimmed input offset, sigma of 30 mismatch samples | 1.37 | 1.37 | 1.37 | ≤ 2 | mV | extracted core | tt, sigma of 30 samples, stretch |
| noise_10k_end_codes | Input-referred noise at 10 kHz, from .noise, with the trim at code 0 and at code 255 | 45.1 | 49.1 / 49.6 | 55.8 | ≤ 60 | nV/rtHz | extracted core | project row |
| out_headroom_p | Room under the PMOS class-AB stack (vdd less the source-gate voltages of MP and the floating PMOS) | 0.167 | 0.650 / 0.650 | 1.17 | ≥ 0.15 | V | extracted core | project row |
| out_headroom_n | Room over the NMOS class-AB stack (vdd less the gate-source voltages of MN and the floating NMOS) | 0.277 | 0.550 / 0.550 | 0.842 | ≥ 0.15 | V | extracted core | project row |
| out_gate_gap | gp above gn at the quiescent point | 0.338 | 0.715 / 0.708 | 1.12 | ≥ 0.15 | V | extracted core | project row |
| out_quiescent_p | MP quiescent current, main device and range fingers, read from a replica of each source switch at its drain voltage | 48.0 | 65.2 / 136 | 156 | ≥ 30, ≤ 400 | uA | extracted core | project row |
| out_quiescent_n | MN quiescent current, main device and range fingers, read from a replica of each source switch at its drain voltage | 42.1 | 58.4 / 122 | 155 | ≥ 30, ≤ 400 | uA | extracted core | project row |
| ra_value | Ra's channel resistance from a replica at vra with 1 mV across it, inside the span where the macromodel keeps the inner loop damped | 45.0 | 51.0 | 68.6 | ≥ 30, ≤ 90 | kOhm | extracted core | project row |
| loop_break | Gain against fb and against the source agree at 0.1 Hz, where the 1 TH and 1 F break is transparent | 2.21e-05 | 2.21e-05 | 2.21e-05 | ≤ 0.1 | dB | extracted core | tt range_1n=0, project row |
| out_quiescent_p_mismatch | MP quiescent current in each of 30 mismatch samples | 43.7 | – | 151 | ≥ 30, ≤ 400 | uA | extracted core | 30 samples at each of 8 corners and ranges, project row |
| out_quiescent_n_mismatch | MN quiescent current in each of 30 mismatch samples | 37.0 | – | 148 | ≥ 30, ≤ 400 | uA | extracted core | 30 samples at each of 8 corners and ranges, project row |
| pm_500p_mismatch | Phase margin, 500 pF range, in each of 30 mismatch samples | 69.4 | – | 78.7 | ≥ 55 | deg | extracted core | 30 samples at each of 2 corners and ranges, project row |
| pm_1n_mismatch | Phase margin, 1 nF range, in each of 30 mismatch samples | 71.7 | – | 80.0 | ≥ 55 | deg | extracted core | 30 samples at each of 2 corners and ranges, project row |
| gain_margin_500p | Gain margin, 500 pF range and load: minus the loop gain where the phase first falls through -180 deg above the unity-gain frequency | 11.3 | 12.2 | 13.7 | ≥ 10 | dB | extracted core | project row |
| gain_margin_1n | Gain margin, 1 nF range and load: minus the loop gain where the phase first falls through -180 deg above the unity-gain frequency | 14.4 | 15.4 | 16.9 | ≥ 10 | dB | extracted core | project row |
| gain_margin_500p_mismatch | Gain margin, 500 pF range, in each of 30 mismatch samples | 10.7 | – | 12.7 | ≥ 10 | dB | extracted core | 30 samples at each of 2 corners and ranges, project row |
| gain_margin_1n_mismatch | Gain margin, 1 nF range, in each of 30 mismatch samples | 14.0 | – | 16.0 | ≥ 10 | dB | extracted core | 30 samples at each of 2 corners and ranges, project row |
| range_change_active | Settled error against the input 10 us after each edge of the range pin, changed while active, 500 pF line | 0.172 | 0.220 | 0.324 | ≤ 5 | mV | extracted core | project row |
| model_ugb_500p | Unity-gain bandwidth into 500 pF from the model, at the loop bench's 0.9 V | 1.11 | 1.37 | 1.68 | ≥ 1 | MHz | model | project row |
| stable_500p_mismatch | Output ripple after each settle step, 500 pF, in each of 30 mismatch samples | 1e-06 | – | 0.000403 | ≤ 0.5 | mV | extracted core | 30 samples at each of 2 corners and ranges, project row |
| settle_down_reversal | Largest rise of the output above its running minimum from the falling edge to 1% settling, 500 pF range and load | 0 | 0 | 0.0270 | ≤ 1 | mV | extracted core | project row |
| wake_peak_current | Peak supply current from vdd after the power-down pin falls, averaged over 20 ns, output from 0 V, both ranges and loads | 0.442 | 0.636 / 1.29 | 1.72 | ≤ 2 | mA | extracted core | project row |
| pd_current_logic_levels | Supply current in power-down at 85 C, vdd 1.98 V, with pd, range and the code pins (127) driven from 1.62 V | 0.0061 | 0.0296 | 0.173 | ≤ 1 | uA | extracted core | project row |
| pd_output_logic_levels | Output pin current in power-down at 85 C, vdd 1.98 V, pins as pd_current_logic_levels, line held at 0 V and at 1.3 V | 0.0021 | 0.0121 | 0.0700 | ≤ 1 | uA | extracted core | project row |
| trim_range | Offset moved by the trim from code 128 to either end code, the smaller of the two | 11.1 | 12.6 | 14.3 | ≥ 10 | mV | extracted core | project row |
| trim_step | Largest offset step across the major carries (63 to 64, 127 to 128, 191 to 192) | 0.0546 | 0.0642 | 0.0922 | ≤ 0.15 | mV | extracted core | project row |
| trim_step_positive | Smallest offset step across the major carries; positive, so that the trim is monotonic there | 0.0496 | 0.0612 | 0.0895 | ≥ 0.01 | mV | extracted core | project row |
| trim_carry_mismatch | Largest offset step across the major carries in each of 30 mismatch samples | -0.0355 | – | 0.425 | ≤ 0.3 | mV | extracted core | 30 samples at each of 1 corners and ranges, project row |
| trim_carry_mismatch_positive | Smallest offset step across the major carries in each of 30 mismatch samples; positive, so that the trim is monotonic there | -0.292 | – | 0.198 | ≥ 0.01 | mV | extracted core | 30 samples at each of 1 corners and ranges, project row |
| trim_lsb | Mean offset step from code 0 to code 255, the plan's step budget | 0.0869 | 0.0991 | 0.112 | ≤ 0.1 | mV | extracted core | project row |
| trim_wake | Offset 20 us after the power-down pin falls against its operating point, output from 0 V, codes 0 and 255, both ranges and loads | 0.000461 | 0.0320 / 0.0302 / 0.0359 / 0.0363 | 0.0363 | ≤ 0.05 | mV | extracted core | project row |
| trim_hold | Offset 20 us after each step of 0.8 V to 1.3 V and back against its operating point at that input, codes 0 and 255, 500 pF range and load | 0.0142 | 0.0185 / 0.0153 | 0.0224 | ≤ 0.05 | mV | extracted core | project row |
| calsw_fb_ron | On-resistance from the fb pin to the input device's gate, inputs from 0.8 V to 1.3 V, the largest | 0.447 | 0.719 | 1.87 | ≤ 3 | kOhm | extracted core | project row |
| calsw_inp_ron | On-resistance from inp to the input device's gate during a decision, inputs from 0.8 V to 1.3 V, the largest | 0.447 | 0.719 | 1.87 | ≤ 3 | kOhm | extracted core | project row |
| fold1_load | Wiring on fold1, at most 50 fF above the 55.1 fF of the core before the trim DAC | 44.1 | 44.1 | 44.1 | ≤ 105 | fF | extracted core | tt, project row |
| fold2_load | Wiring on fold2, at most 50 fF above the 53.0 fF of the core before the trim DAC | 45.1 | 45.1 | 45.1 | ≤ 103 | fF | extracted core | tt, project row |
| cmp_load | Largest wiring from the comparator's nets to any node of the amplifier other than out, the rails and the control pins | 0.0564 | 0.0564 | 0.0564 | ≤ 5 | fF | extracted core | tt, project row |
| trimmed_offset | Offset left after the rounding search, in each of 30 mismatch samples | 0.000582 | – | 0.0661 | ≤ 0.15 | mV | extracted core | 30 samples at each of 3 corners and ranges, project row |
| cal_decisions | Decisions read from cmp that differ from the closed-loop sign at a trial code leaving half a step or more, input at 0.9 V: the search from the MSB, the codes that bracket zero and their neighbours, and the end codes; misses inside half a step are printed apart | 0 | 0 | 0 | ≤ 0 |  | extracted core | project row |
| cal_decisions_high | Decisions read from cmp against the closed-loop sign at a trial code leaving half a step or more, input at 1.3 V | 0 | – | 0 | ≤ 0 |  | extracted core | project row |
| dac_gate_coupling | Largest wiring from out, m, mn, m2 and mn2 to the DAC's unit gates ug and dl and to the diode dg | 0.0519 | 0.0519 | 0.0519 | ≤ 0.5 | fF | extracted core | tt, project row |

Instantaneous peak of the supply current after the power-down pin falls, 1 nF range and load, line from 0 V (wake bench, extracted core); the row wake_peak_current averages it over 20 ns:

| Corner | Peak (mA) |
|---|---|
| tt | 1.32 |
| ss_cold | 0.889 |
| ss_hot | 0.902 |
| ff_cold | 1.76 |
| ff_hot | 1.43 |
| ss_cold_lowrc | 1.08 |
| ff_hot_lowv | 1.04 |
| ff_cold_highrc | 1.45 |

Range pin changed while active, 500 pF line, input at 0.9 V: the output's largest excursion from the input after each edge, and its mean error over the last microsecond before the next (range bench, extracted core):

| Corner | 0 to 1: high, low (mV) | settled (mV) | 1 to 0: high, low (mV) | settled (mV) |
|---|---|---|---|---|
| tt | 15.8, -24.0 | -0.218 | 12.5, -8.08 | -0.220 |
| ss_cold | 24.1, -45.5 | -0.171 | 20.4, -7.02 | -0.172 |
| ss_hot | 15.1, -29.4 | -0.322 | 17.3, -9.21 | -0.324 |
| ff_cold | 14.9, -20.1 | -0.174 | 10.3, -7.65 | -0.175 |
| ff_hot | 8.05, -12.7 | -0.201 | 10.3, -6.92 | -0.203 |
| ss_cold_lowrc | 25.3, -45.2 | -0.171 | 20.4, -9.37 | -0.172 |
| ff_hot_lowv | 8.02, -13.2 | -0.176 | 10.5, -6.98 | -0.179 |
| ff_cold_highrc | 14.3, -20.5 | -0.174 | 10.4, -6.58 | -0.175 |

The model against the transistors, 500 pF range (model bench; loop figures at 0.9 V, the model's settling from its own large-signal step, the transistors' from the settle bench's step on the extracted core):

| Corner | UGB (MHz) model, transistors | PM (deg) model, transistors | Up (us) model, transistors | Down (us) model, transistors | Error (%) |
|---|---|---|---|---|---|
| tt | 1.37, 1.36 | 83.0, 82.6 | 1.35, 1.33 | 1.39, 1.29 | 7.33 |
| ss_cold | 1.29, 1.28 | 82.6, 82.0 | 1.60, 1.60 | 1.63, 1.54 | 5.53 |
| ss_hot | 1.11, 1.10 | 84.3, 83.8 | 1.63, 1.58 | 1.59, 1.50 | 6.22 |
| ff_cold | 1.68, 1.66 | 81.6, 81.2 | 1.17, 1.15 | 1.19, 1.12 | 6.28 |
| ff_hot | 1.40, 1.37 | 77.3, 76.7 | 1.34, 1.30 | 1.39, 1.30 | 6.49 |
| ss_cold_lowrc | 1.66, 1.64 | 75.6, 75.1 | 1.26, 1.25 | 1.29, 1.23 | 5.18 |
| ff_hot_lowv | 1.39, 1.36 | 73.5, 72.9 | 1.43, 1.43 | 1.48, 1.39 | 6.69 |
| ff_cold_highrc | 1.32, 1.30 | 86.8, 86.3 | 1.48, 1.46 | 1.51, 1.41 | 6.76 |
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

With pd high, the bias switches off every mirror, the core clamps v1 to vdd, d to vss and gp and gn so that neither output device conducts, stage 2's driver is cut at its source, and out floats. Supply and output pin currents then stay under the 1 uA limits up to 85 C, as the table shows. When pd falls, the clamps release and stage 2, driven hard from v1, holds the output devices' gates so that the line is not charged; stage 1 then slews v1 down through Cm, and the output climbs from wherever the line was left at the slew rate that Cm sets, without turning back. The wake bench starts the line at 0 V, the longest slew that you can meet: the output starts to climb 2.2 us to 3.3 us after pd falls and, in the 1 nF range, is within 1% of 0.9 V after 4.2 us to 5.7 us. The supply current, averaged over 20 ns, peaks at 0.44 mA to 1.72 mA over the corners and both ranges (row wake_peak_current, at most 2 mA), against 5.3 mA to 10.0 mA before the v1 clamp was moved to vdd (doc/notes/wake-current.md), and falls back to the active current once the output has settled. Before the climb, the output moves by under 1 mV. The trim DAC's upper units hold their gate behind a filter, which is bypassed in power-down; after pd falls a timer opens the bypass in two steps, 10.1 us to 18.2 us and 12.5 us to 19.8 us later (extracted, ff_hot_lowv to ss_cold). 20 us after pd falls the offset is within 0.036 mV of its settled value at codes 0 and 255 in both ranges (row trim_wake).

## Changing range while active

The range pin switches fingers at their sources and gates, and the range bench toggles it while the buffer holds 0.9 V on a 500 pF line. The output is disturbed by up to 45 mV (at the slow, cold corners, falling as the fingers switch on) and is back at its settled error well before the next edge, 10 us later, which the project row range_change_active holds under 5 mV. The table in the characteristics section gives the excursions at every corner. Change range between frames where you can, and change the line with it: the 500 pF range into 1 nF keeps only 54.9 deg to 59.2 deg of margin over the locked corners (the load sweep), and no row of the specification covers it.

## Offset trim

The trim moves the input offset with an 8-bit current DAC in stage 1. Each of its binary weights is always on and steered to one of stage 1's folding nodes or the other, each through a cascode, so that only the difference between the nodes moves with the code. Code 128 (trim7 high, the rest low) is the untrimmed state, and every other figure in this datasheet is taken there. A higher code lowers the offset. The calibration runs bit by bit from the MSB: with the code set, decide low and azero high, the loop settles for about 3 us; decide then rises, which moves the fb device's gate from fb to inp and opens the loop; azero falls 0.25 us later; at the end of a window of up to 4 us (3 us in the figures below), cmp tells whether out rose, that is, whether the offset at that code is positive, and the bit is kept if it is. azero must rise with the code and stay high through the settle. An auto-zero that starts only when decide rises is too short, and at the slow corners at 1.62 V it gives wrong decisions. azero must fall while decide is high, or at most 150 ns before it rises, or the comparator's clamps return and its stored zero is lost. The first decision after power-down must come at least 25 us after pd falls, once the filter on the DAC's unit gate has been released. The logic that runs this search is not yet part of the block.

| Figure | Limit | Worst | Where |
|---|---|---|---|
| Range from code 128 to either end code | at least 10 mV | 11.08 mV | ss_cold |
| Largest step across the major carries | at most 0.15 mV | 0.092 mV | ff_hot |
| Mean step, code 0 to code 255 | at most 0.1 mV (plan) | 0.112 mV, open | ff_hot |
| Offset left by the rounding search, 30 samples at tt, ff_hot and ss_cold | at most 0.15 mV | 0.066 mV | ff_hot |
| Steps at the major carries, 30 mismatch samples (open) | 0.01 mV to 0.3 mV | -0.292 mV to 0.425 mV, 16 of 30 samples out | ff_hot |
| Input noise at 10 kHz at codes 0 and 255 | at most 60 nV/rtHz | 55.8 nV/rtHz | ss_hot, code 255 |
| Offset 20 us after pd falls, and after each settle step, codes 0 and 255 | within 0.05 mV of the operating point | 0.036 mV, 0.022 mV | tt, ss_cold |
| Decisions against the closed-loop sign, half a step or more | none wrong | none wrong | every corner, and inp at 1.3 V at ss_cold |
| Calibration switch on-resistance, inputs 0.8 V to 1.3 V | at most 3 kOhm | 1.87 kOhm | ss_cold |

These figures come from the sign-off run named in the characteristics section, on the extracted core with the bias as schematic. In 72 of the 90 trimmed samples the offset left is under 0.05 mV. The mean step follows absolute temperature, because gm1 in weak inversion is the bias current over n kT/q while the DAC's current follows the bias current, so the plan's 0.1 mV budget is missed at the hot corners while the range holds 10 mV in the cold (doc/notes/trim-dac.md). The eight decisions of a calibration take 48.8 us with these timings, and the line moves by up to 370 mV during the first decisions of a part, because the open loop integrates the whole offset. Away from code 128 more of the DAC's correlated reference noise reaches one folding node. Without a filter the input noise at 10 kHz rose to 74.4 nV/rtHz at the end codes (ss_hot). A pseudo-resistor between the upper units' gate and its diode, in a well on the diode's net, holds them at 55.8 nV/rtHz (row noise_10k_end_codes). The codes between were not run with the filter (doc/notes/trim-dac.md, gate filters). The major carries' steps are within their bounds without mismatch, but under mismatch they spread by about 0.2 mV, so a calibration whose rounding falls on a major carry can leave more than the trimmed-offset figure suggests; the rows that bound them are open (doc/notes/trim-dac.md, carries under mismatch). `make trim-sweep` records all 256 codes at tt, ff_cold and ss_hot with their DNL and INL in doc/trim-sweep.md.

![Trim DAC DNL and INL](plots/trim_sweep.png)

## The model

The Python model (model/osalume_model.py) is the buffer's nodal small-signal equations, (G + sC) v = b_inp v(inp) + b_fb v(fb), over the nodes v1, d, v2, gp, m, gn and out, stage 1's folding nodes and the floating pair's gates, with the 1 nF range's extra nodes. Its conductances, transconductances and capacitances are measured at each corner from the netlist that the sign-off run simulates (model/blocks.py): a current is injected into each node in turn with the loop closed at DC, and the measured impedance matrix is inverted. The named elements (gm2, gm3, Cm, Ca, Ra, gmp, gmn, FF1, FF2 and the rest) are read from that matrix, and what they leave over is kept as coupling, so that the model reproduces what was measured. A mode above 500 MHz, beyond what the block simulations resolve, that lands in the right half-plane is reflected into the left half-plane, and the bench prints how many were. The large-signal step adds the two limits that were measured with the input stepped and the loop open: the current that stage 1 can push into v1, which sets the slew rate through Cm, and the current that the output can push into the line.

The model bench (`model` in signoff/osalume.toml) prints the model's loop gain, bandwidth, phase margin, open-loop poles and zeros and both settling times, runs the settle bench's step on the transistors, and prints the error of the worse direction. The curve below is the tt run.

![Model against transistors](plots/model.png)

The model's bandwidth agrees with the loop bench's within 0.5% and its phase margin within 1 deg at every corner. Earlier cores showed a staircase during the falling step, because gn lost its damping while the floating NMOS was off and FF1 stepped back on as slewing ended. Ra and Ca are now split between gp and gn, and a keeper holds d up while stage 1 slews (doc/notes/class-ab-ringing.md). The first drawn core then still ended the falling step with an undershoot that rang back near 4 MHz, from its long tracks; on the compact floorplan, with stage 3 at 26 uA, the falling step comes into the band without turning back at every corner (settle_down_reversal 0 mV), and the gain margin is at least 11.2 dB (doc/notes/compact-floorplan.md). The bias lines pb and pc are nodes of the model of their own, because left to the bias block they couple the folding nodes (doc/notes/model.md).

The model also serves the load sweep from 100 pF to 2 nF in both ranges at the five locked corners (`make load-sweep`), which is too long for CI. Its record, doc/load-sweep.md, holds the model's figures at eight loads and the loop and settle benches on the extracted core at 200 pF, 1 nF and 2 nF. Every row with a limit is met at its own range and load. In the 500 pF range the transistors' phase margin falls to 54.9 deg to 59.2 deg into 1 nF and to 32 deg to 36 deg into 2 nF, so set the range pin to match the line. The model's bandwidth and margin follow the transistors within 1.1% and 0.8 deg at every spot check, but its settling time runs 15% to 50% longer than theirs in 17 of the 60 spot-check steps, all at loads heavier than the range's own, where the margin is low.

![Load sweep](plots/load_sweep.png)

## Layout

The drawn core measures 312.9 um by 190.6 um (59,635 um², outline 1.64 to 1, figures of `signoff run signoff/osalume_core.toml` on the layout of commit b4a6ae2). It is a floorplan of four groups stacked from the bottom, each with a row of NMOS under its own met3 channel and a row of PMOS over it: the comparator with its three capacitors; stage 1 in a p-tap guard ring under its folding sources, with the calibration switches, the DAC's upper units, and under them the DAC's wake timer and the upper units' gate filter; the signal path (stages 2 and 3, FF1, FF2, the output devices with their class-AB stacks, Ra); and the DAC's reference, lower units and steering. A spine of met2 lines at the right joins the groups, and the MIM arrays for Cm and Ca stand beyond it over clear substrate, Ca's channel level with the signal path's tracks. The bias stays a schematic. `signoff run signoff/osalume_core.toml` checks DRC in KLayout and Magic, LVS by Magic and Netgen, the area against its 60,000 um² goal, the outline and the bandwidth row on the extraction at three corners.

![Core layout](osalume_core_layout.png)

## What was not run

- The bias block is not drawn, so its wiring capacitance and its mismatch against the core's mirrors are not in any figure.
- Extraction is capacitance only. Wire resistance, most of all in the supply and output straps that carry the line current, is not in any figure.
- Mismatch was run with 30 fixed-seed samples, at the corners that the project rows name. The offset sigma moves with the draw (1.58 mV to 1.78 mV in the records in doc/notes/offset.md).
- Noise is from .noise at 10 kHz and as a spectrum. No transient noise was run.
- Loads other than 500 pF and 1 nF are covered only by the model's load sweep and its transistor spot checks, at the five locked corners and not at the three crossings.
- Changing range while the input steps, and a range pin that is not at a rail, were not simulated.
- The filter's wake timer was not sampled for mismatch. The 25 us wait before a first decision leaves a quarter over its slowest corner.
- The trim logic is not built, so no calibration has been run with it. The calibration bench drives decide and azero itself, without mismatch.
- The output's excursion while the range pin changes is printed by the range bench but bounded by no row; only its settled error 10 us later is.
