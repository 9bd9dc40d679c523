# Osalume

Osalume is a unity-gain reference buffer for a CMOS image sensor on SKY130. It drives the shared column ramp and reference line (500 pF, or 1 nF in its second range) from a 1.62 V to 1.98 V supply between -20 C and 85 C, and is powered down between frames with its output at high impedance.

The amplifier has four inverting stages and one Miller capacitor, Cm, from the output back to the first stage's output. A series RC load on the third stage (a MIM capacitor Ca and an active triode resistor Ra) and two common-source feedforward stages (FF1 and FF2) place the zeros that keep the loop stable into the line.

An offset trim follows the plan's later phase: an 8-bit current DAC steered between stage 1's folding nodes, two calibration switches that move the fb device's gate from fb to inp during a decision, and an auto-zeroed comparator that reads which way the output drifts while the loop is open. The top cell's pins trim7 to trim0, decide, azero and cmp serve them. The trim logic that runs the search is the next step, and until then the benches drive these pins as the logic will.

The datasheet, doc/datasheet.md, gives the block diagram, the pins, the operating conditions, every figure over the corners, the main curves and the model.

## Results

Each figure is the worst over the five locked corners and three crossings (ss, 1.62 V, -20 C with low passives; ff, 1.62 V, 85 C; ff, 1.98 V, -20 C with high passives), unless a corner is named. The extracted column comes from `signoff run signoff/osalume.toml` on the circuit, layout, model and benches of commit b4a6ae2, which simulates the drawn core, offset trim included, from its capacitance-only extraction with the bias as schematic, at trim code 128 with decide and azero low; that is the column that is signed off. The model column comes from the model bench of the same run, whose parameters are block simulations of the same extracted netlist at each corner; a dash marks a figure that the model does not give. The schematic of this circuit was not run bench by bench for this table.

| Figure | Limit | Extracted | Model | Where (extracted) |
|---|---|---|---|---|
| Unity-gain bandwidth, 500 pF | at least 1 MHz | 1.10 MHz | 1.11 MHz | ss_hot |
| Unity-gain bandwidth, 1 nF | at least 0.6 MHz | 1.08 MHz | – | ss_hot |
| Phase margin, 500 pF | at least 55 deg | 72.9 deg | 73.5 deg | ff_hot_lowv |
| Phase margin, 1 nF | at least 55 deg | 74.4 deg | – | ff_hot_lowv |
| Phase margin, least of 30 mismatch samples, 500 pF and 1 nF | at least 55 deg | 69.4, 71.7 deg | – | ff_hot_lowv |
| Gain margin, 500 pF and 1 nF (project rows) | at least 10 dB | 11.3, 14.4 dB | – | ff_cold |
| Gain margin, least of 30 mismatch samples, 500 pF and 1 nF (project rows) | at least 10 dB | 10.7, 14.0 dB | – | ff_cold |
| Open-loop DC gain at 0.9 V | at least 85 dB | 116.1 dB | – | ff, 1.62 V, 85 C |
| Output ripple after settling | at most 0.5 mV | below 0.001 mV | – | every corner, and 30 samples at ff_cold and ff, 1.62 V, 85 C |
| Wake-up to 1% of 0.9 V from 0 V, 1 nF | at most 20 us | 5.66 us | – | ff, 1.98 V, -20 C, high passives |
| Peak supply current while waking, 20 ns average, both ranges (project row) | at most 2 mA | 1.72 mA | – | ff_cold, 1 nF |
| 1% settling, 0.8 V to 1.3 V, 500 pF | at most 3 us | 1.60 us | 1.60 us | ss_cold |
| 1% settling, 1.3 V to 0.8 V, 500 pF | at most 3 us | 1.54 us | 1.63 us | ss_cold |
| Largest reversal of the falling step's slope (project row) | at most 1 mV | 0.027 mV | – | ff_cold |
| Lowest input followed within 5 mV | at most 0.8 V | 0.6 V (end of the ramp) | – | every corner |
| Power-down supply current, 85 C | at most 1 uA | 0.17 uA | – | ff |
| Power-down supply and output currents, 85 C, control pins from 1.62 V at vdd 1.98 V (project rows) | at most 1 uA | 0.17, 0.07 uA | – | ff |
| Power-down output current, 85 C | at most 1 uA | 0.07 uA | – | ff |
| Active supply current, 1 nF range | at most 1 mA | 226 uA | – | tt |
| Settled error, whole buffer from power-down | at most 5 mV | 0.34 mV | – | ss_hot |
| Settled error 10 us after a range change while active (project row) | at most 5 mV | 0.32 mV | – | ss_hot |
| Class-AB quiescent current, least of 30 samples (MN) | 30 uA to 400 uA | 37.0 uA | – | ss_cold |
| Input-referred noise at 10 kHz (stretch) | 60 nV/rtHz | 52.2 nV/rtHz | – | ss_hot |
| Offset sigma, 30 mismatch samples (stretch) | 2 mV | 1.37 mV | – | tt |
| Input noise at 10 kHz at codes 0 and 255 (project row) | at most 60 nV/rtHz | 55.8 nV/rtHz | – | ss_hot, code 255 |
| Trim range from code 128 to either end | at least 10 mV | 11.08 mV | – | ss_cold |
| Largest trim step across the major carries | at most 0.15 mV | 0.092 mV | – | ff_hot |
| Mean trim step (the plan's budget, open) | at most 0.1 mV | 0.112 mV | – | ff_hot |
| Major carries' steps, 30 mismatch samples (project rows, open) | 0.01 mV to 0.3 mV | -0.292 mV to 0.425 mV | – | ff_hot |
| Offset left by the trim search, 30 samples at tt, ff_hot and ss_cold | at most 0.15 mV | 0.066 mV | – | ff_hot |
| Trim offset 20 us after waking and after each settle step, codes 0 and 255 (project rows) | within 0.05 mV | 0.036, 0.022 mV | – | tt, ss_cold |
| Wrong calibration decisions, half a step or more | none | none | – | every corner, and inp at 1.3 V at ss_cold |
| Calibration switch on-resistance | at most 3 kOhm | 1.87 kOhm | – | ss_cold |
| Model against transistors, 1% settling | within 15% | – | 7.3%, against the extracted core | tt |

The offset sigma of 30 samples moves with the draw. 100 samples (`make offset-record`) give 1.46 mV at tt, 1.49 mV at ss_hot and 1.41 mV at ff, 1.62 V, 85 C on the extracted compact core with the trim, and the device-by-device breakdown (`make offset-breakdown`) puts the sigma without sampling error at 1.60 mV at tt. Three figures stay open on signoff/pending, each recorded in doc/notes/trim-dac.md: the mean trim step, after four attempts, and the two rows of the major carries under mismatch, out of reach within the area goal after three attempts (larger upper units and two segmented upper halves, on the schematic). The noise at the end codes is met by a filter on the upper DAC units' gate, whose bypass the logic must let open by waiting 25 us after pd falls before its first decision. The drawn core is a floorplan of four groups with the MIM arrays beside them, 312.9 um by 190.6 um (59,635 um² against a goal of 60,000 um², outline 1.64 to 1, `signoff run signoff/osalume_core.toml` on the layout of commit b4a6ae2), where the first drawing in two rows measured 1239.6 um by 89.9 um; doc/notes/compact-floorplan.md compares their wiring net by net. Its own configuration signs off DRC, LVS, extraction, the area goal, the outline and the bandwidth row at three corners.

![Core layout](doc/osalume_core_layout.png)

## Use

You need ngspice, Magic, Netgen, KLayout, Python 3 with pip, the SKY130 kit under $PDK_ROOT and the `signoff` command, which is the project's sign-off tool. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on signoff/pending.

| Command | What it does |
|---|---|
| `make main` | installs the pinned Python packages, draws the core, and runs the main benches at the typical corner on the extracted core, without mismatch samples, printing their figures as a table |
| `make test` | installs the pinned Python packages, draws the core, runs the unit tests, then `signoff run signoff/osalume_core.toml` and `signoff run signoff/osalume.toml` at every corner |

`bash .ci/run` runs `make test` as CI does and prints signoff/pending. These targets are for records too long for CI:

| Command | What it does |
|---|---|
| `make offset-record` | offset with 100 mismatch samples at tt, ss_hot and ff, 1.62 V, 85 C |
| `make offset-breakdown` | offset sigma at tt device by device, each threshold moved by its own sigma, on the extracted core and on the schematic |
| `make noise-breakdown` | input noise at 10 kHz device by device, on the schematic at ss_hot |
| `make load-sweep` | the model's bandwidth, margin and settling from 100 pF to 2 nF in both ranges at the five locked corners, with transistor spot checks at three loads, recorded in doc/load-sweep.md |
| `make trim-sweep` | the trim DAC's offset at all 256 codes at tt, ff_cold and ss_hot on the extracted core, with DNL and INL, recorded in doc/trim-sweep.md |
| `make datasheet` | the datasheet's tables and curves, from the sign-off run left in build/signoff/osalume |
| `make sizing` | the macromodel sweep that sized stages 2 and 3 |

## Layout of the repository

| Folder | Contents |
|---|---|
| analog/ | one hand-written SPICE subcircuit per block |
| layout/ | the klayout.db script that draws the core |
| benches/ | ngspice testbenches, their waveform measurements, and the command benches of the trim (calibration, switch resistance, and the folding-node and comparator loads read from the extraction) |
| model/ | the buffer model with its block simulations and command bench, the load sweep, and the macromodel that sized stages 2 and 3 |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | the datasheet and its plots, the design review table, design notes, the load-sweep record and the layout picture |
| scripts/ | the main table, the datasheet's tables and plots, the layout picture, the extracted capacitance table and the noise breakdown |
| tests/ | unit tests of the measurement code, the models, the datasheet scripts and the layout script, with their cases and the planted faults |
