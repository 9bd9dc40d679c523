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

The top cell is `.subckt osalume vdd vss inp fb out ibias pd range`. Tie fb to out at the far end of the line, so that the line's series drop stays inside the loop.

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

With pd high, the bias switches off every mirror, the core clamps v1, d, gp and gn so that neither output device conducts, and out floats. Supply and output pin currents then stay under the 1 uA limits up to 85 C, as the table shows. When pd falls, the clamps release and the output slews from wherever the line was left. The wake bench starts the line at 0 V, which is the longest slew that you can meet. The supply current peaks while the output charges the line, as the table in the characteristics section shows, and it falls back to the active current once the output has settled.

## Changing range while active

The range pin switches fingers at their sources and gates, and the range bench toggles it while the buffer holds 0.9 V on a 500 pF line. The output is disturbed by a few millivolts and is back at its settled error well before the next edge, 10 us later. The table in the characteristics section gives the excursions at every corner. Change range between frames where you can, and change the line with it: the 500 pF range into 1 nF keeps only 54.9 deg to 59.2 deg of margin over the locked corners (the load sweep), and no row of the specification covers it.

## The model

The Python model (model/osalume_model.py) is the buffer's nodal small-signal equations, (G + sC) v = b_inp v(inp) + b_fb v(fb), over the nodes v1, d, v2, gp, m, gn and out, stage 1's folding nodes and the floating pair's gates, with the 1 nF range's extra nodes. Its conductances, transconductances and capacitances are measured at each corner from the netlist that the sign-off run simulates (model/blocks.py): a current is injected into each node in turn with the loop closed at DC, and the measured impedance matrix is inverted. The named elements (gm2, gm3, Cm, Ca, Ra, gmp, gmn, FF1, FF2 and the rest) are read from that matrix, and what they leave over is kept as coupling, so that the model reproduces what was measured. A mode above 1 GHz, beyond what the block simulations resolve, that lands in the right half-plane is reflected into the left half-plane, and the bench prints how many were. The large-signal step adds the two limits that were measured with the input stepped and the loop open: the current that stage 1 can push into v1, which sets the slew rate through Cm, and the current that the output can push into the line.

The model bench (`model` in signoff/osalume.toml) prints the model's loop gain, bandwidth, phase margin, open-loop poles and zeros and both settling times, runs the settle bench's step on the transistors, and prints the error of the worse direction. The curve below is the tt run.

![Model against transistors](plots/model.png)

The model's bandwidth agrees with the loop bench's within 0.5% and its phase margin within 1 deg at every corner. During the falling step, the transistors' output descends in steps of about 0.2 us, which the model does not show. gp and gn ring at about 5 MHz while d is low enough to cut FF1 off, and the ringing dies away once stage 1 leaves slewing. The settling and ripple rows are met with it, and doc/notes/model.md gives what was seen.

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
