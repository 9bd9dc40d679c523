# Calibration comparator

The comparator, osalume_cmp, is a leaf cell of the core that reads which way out drifts while the loop is open for a decision. It senses out with the output stage left on, the first of the two choices in the architecture's Offset trim section. A 1 pF MIM couples out into three CMOS inverters in cascade, each behind its own coupling capacitor and each with a CMOS switch that shorts its input to its output. While the loop is closed, the switches are on and every inverter rests at its trip point with the present level of out stored on the coupling capacitors. When the switches open and decide moves the fb gate to inp, out drifts with the remaining offset and the cascade amplifies the change. The output is gated low outside the decision window.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | the buffer's supply |
| sense | input | out, through the 1 pF series capacitor only |
| azero | input | high while the comparator auto-zeroes, from the trim logic |
| decide | input | high during a decision window, the same net that drives the calibration switches |
| en | input | the bias block's enable, low in power-down |
| cmp | output | high when out rose during the window, low outside a window, CMOS levels |

## Normal operation

With en high and azero and decide low, the internal idle signal is high. Three clamps then hold the inverter inputs at vss, every inverter output sits at vdd, the zero switches are off and cmp is low, so only leakage flows. The cell draws 49 pA at tt and at most 0.22 nA (ff_hot) in this state, and it returns to it after every calibration. out sees 1.01 pF through the series capacitor and nothing else. At tt the cell adds 1.4 fF to 1.5 fF of gate capacitance to en, azero and decide, and it touches no other node of the amplifier. Power-down (en low) forces the same idle state whatever azero and decide do.

## Calibration

| en | azero | decide | State |
|---|---|---|---|
| 0 | x | x | idle, inputs clamped, cmp low |
| 1 | 0 | 0 | idle, once the hold time after azero has passed |
| 1 | 1 | 0 | zeroing, each inverter's input shorted to its output, the inputs follow out |
| 1 | 0 | 1 | deciding, switches and clamps off, cmp follows the drift of out |

Each trial starts with azero high while the loop settles. decide then rises and opens the loop, and azero falls 0.25 us later, so that the zero also takes in the step that the calibration switches' charge gives the output as the loop opens. From the fall of azero the zero switches are open, and cmp is valid at the end of the window. A high cmp means that out rose, so the closed-loop offset at the trial code is positive and the bit is kept, as in the search of the calibration testbench.

The trim logic must respect two timing rules. First, azero must rise with the trial code and stay high through the settle: while idle the inputs sit clamped at vss, and at the slow corners at 1.62 V an auto-zero of only the 0.25 us after decide rises leaves the first inverter's input short of its trip point, so the stored zero is off and decisions go wrong. No project bench drives that short order. Second, azero must fall while decide is high, or at most 150 ns before decide rises. If decide has not risen by then, the clamps return 205 ns (ff_cold) to 505 ns (ss_hot) after azero falls and the stored zero is lost, because a slow pull-up (hold_b) is all that keeps them off.

## Sizing

| Devices | Size | Reason |
|---|---|---|
| Series capacitor | MIM, 22.4 um by 22.4 um, 1 pF | The zero switch's charge moves in1 by at most 0.19 mV (ff_cold), less than a seventh of the least drift that a bracketing code gives at the same corner. The top plate is on sense, so out carries no bottom-plate parasitic. |
| Inverters | NMOS 0.5/2 um, lvt PMOS 1/2 um | The 2 um length gives a gain near 75 at ff_hot and 93 at ss_cold, with 0.8 uA to 5.8 uA in each inverter while zeroed. The lvt PMOS keeps the trip point near half the supply at 1.62 V, where a standard PMOS would hardly conduct. |
| Coupling capacitors | MIM, 7 um by 7 um, 100 fF | The switch charge on in2 and in3 is divided by the gain before it, so it stays under 0.1 mV referred to in1. |
| Zero switches | NMOS 0.42/0.15 um, PMOS 0.42/0.3 um | The smallest switch injects the least charge. The PMOS is longer because at 0.15 um it leaks 3.7 nA at ff_hot with the whole supply across it while idle. |
| Clamps | NMOS 0.42/1 um | Off, they leak at most 3 pA (ff_hot), under 10 uV on in1 over a window. |
| Hold pull-up and load | PMOS 0.42/10 um into an 8/8 um PMOS gate (about 540 fF) | These set the hold time above. |
| Logic and output gate | NMOS 0.42/0.15 um, PMOS 0.42/0.3 um, output PMOS 0.84/0.3 um | The logic uses the switch sizes for the same leakage. The output PMOS pair is in series, so it is twice as wide. |

The cell has 38 transistors and three MIM capacitors. The zero switches have their drain on the inverter's output, so that in the layout the drop of their gate lies beside the output's drop and not beside the floating input's.

## Results

The decisions below are from the extracted core with the bias as schematic, from `signoff sim signoff/osalume.toml calibrate` at the eight corners and `signoff sim signoff/osalume.toml calibrate_high` at ss_cold and ss_cold_lowrc, on the layout of the commit that adds this table. Each trial settles for 3 us and opens a 3 us window, and the search takes 48.8 us. The excursion is the largest difference between out and inp over the whole transient, end codes included. The offset left is the closed-loop offset at the code that the search on the sign finds. A decision counts as wrong only where its code leaves half a step or more, as the plan asks. A miss inside half a step is listed apart.

| Corner | Input (V) | Wrong decisions | Misses inside half a step | Half a step (mV) | Excursion (mV) | Code found | Offset left (mV) |
|---|---|---|---|---|---|---|---|
| tt | 0.9 | 0 | 0 | 0.039 | 318 | 125 | 0.030 |
| ss_cold | 0.9 | 0 | 0 | 0.034 | 258 | 125 | 0.046 |
| ss_hot | 0.9 | 0 | 0 | 0.064 | 279 | 124 | 0.078 |
| ff_cold | 0.9 | 0 | 0 | 0.036 | 363 | 125 | 0.061 |
| ff_hot | 0.9 | 0 | 0 | 0.066 | 365 | 126 | 0.005 |
| ss_cold_lowrc | 0.9 | 0 | 0 | 0.034 | 320 | 125 | 0.046 |
| ff_hot_lowv | 0.9 | 0 | 0 | 0.062 | 339 | 126 | 0.016 |
| ff_cold_highrc | 0.9 | 0 | 0 | 0.036 | 294 | 125 | 0.061 |
| ss_cold | 1.3 | 0 | 0 | 0.051 | 256 | 126 | 0.003 |
| ss_cold_lowrc | 1.3 | 0 | 0 | 0.051 | 318 | 126 | 0.003 |

Every decision was right, including those whose code leaves less than half a step (0.005 mV at ff_hot and 0.003 mV at ss_cold with the input at 1.3 V).

On the schematic, before the comparator was drawn, every decision was also right, including those inside half a step, with the decision order of the first bench (azero falling 50 ns before decide rises). The pd testbench still meets both rows with the comparator in place, on the schematic (at most 0.201 uA from the supply and 0.061 uA at the output, ff, 1.98 V, 85 C).

### Decision margin on the schematic

These figures are from the schematic, before the comparator was drawn. The bracketing codes drift out by 0.82 mV (ss_hot) to 1.69 mV (ff_cold) over a window, the smallest of either sign at each corner. The comparator's own threshold was found with a testbench of the cell alone, which ramps sense by a set amount during a 3 us window after a normal zero phase. The threshold lies on the positive side, because the first zero switch leaves a small negative charge on in1.

| Corner | Charge step on in1 (mV) | Ramp from which every decision is right (mV) | Least drift of a bracketing code (mV) |
|---|---|---|---|
| tt | -0.13 | +0.15 | 0.94 |
| ss_cold | -0.10 | +0.15 | 1.19 |
| ss_hot | -0.08 | +0.09 | 0.82 |
| ff_cold | -0.19 | +0.21 | 1.69 |
| ff_hot | 0.00 | +0.09 | 1.37 |
| ss_cold_lowrc | -0.13 | +0.15 | 1.51 |
| ff_hot_lowv | -0.09 | +0.15 | 1.38 |
| ff_cold_highrc | -0.15 | +0.15 | 1.34 |

Every negative ramp, down to -0.03 mV, was decided right, and the positive drift of each bracketing code is more than six times the threshold at its corner. Referred to the amplifier's input, the threshold is under 0.01 mV, so it does not move the code that the search finds.

Two further runs of the calibration script outside the sign-off table, with the window changed on its command line, also made no wrong decision. A 2 us window was run at ff_cold and ss_hot with the input at 0.9 V, and a 4 us window at ss_cold and ss_cold_lowrc with the input at 1.3 V, where the excursion grew to 353 mV and 445 mV.

### Supply current of the cell

These figures come from the same cell testbench on the schematic, averaged over a transient.

| Corner | Idle (nA) | Zeroing (uA) | Idle after a calibration (nA) | en low (nA) |
|---|---|---|---|---|
| tt | 0.049 | 8.6 | 0.044 | 0.044 |
| ss_cold | 0.036 | 2.5 | 0.036 | 0.032 |
| ss_hot | 0.052 | 4.6 | 0.046 | 0.046 |
| ff_cold | 0.069 | 16.0 | 0.064 | 0.063 |
| ff_hot | 0.215 | 17.5 | 0.202 | 0.187 |
| ff_hot_lowv | 0.151 | 8.6 | 0.138 | 0.130 |

ss_cold_lowrc and ff_cold_highrc read the same as ss_cold and ff_cold. The operating point at tt, with decide and azero low, gives the same 49 pA.

## Failures met

**Clamps closing before the window.** With hold_b driven by a plain inverter (0.3 um pull-up, no load), the clamps closed in the 50 ns between the fall of azero and the rise of decide and pulled every inverter input to vss. cmp then stayed low, and 8 of 12 decisions were wrong at tt and at ff_cold. The slow pull-up into a 540 fF gate fixes it.

**PMOS switch leakage.** A 0.42/0.15 um pfet_01v8 with vdd on its gate and the whole supply from drain to source leaks 3.7 nA at ff_hot (operating point of the device alone). Every idle zero switch and several logic pull-ups sit in that state. At 0.3 um it leaks 14 pA, so every PMOS in the cell is 0.3 um long or longer.

**Parameter check on the hold pull-up.** A pfet_01v8 0.42 um wide and 20 um long stops the simulation at ss_cold and ss_hot, because the model's Pclm comes out negative. The pull-up is 10 um long and the hold time is made up with gate capacitance instead.

**Kick from the drawn wiring.** On the first extraction, with the comparator at the right end of the rows, in1 carried 2.4 fF to zero_b and 1.5 fF to zero, because the zero switches' gate drops ran beside in1's drop down the channel. When azero fell, the difference moved in1 by +1 mV, the size of the drift that half a step gives in a window, and two decisions at tt were wrong (a residual of -0.048 mV read as positive). Swapping each zero switch's drain and source put the gate drops beside the inverter outputs, which cut in1's coupling to zero and zero_b to 0.4 fF and 0.25 fF.

**Step as the loop opens.** At ss_cold, the output stepped down by about 1.2 mV within 0.1 us of decide rising, from the calibration switches' charge on the fb gate (which carried 12.3 fF of wiring to decide and 6.2 fF to its inverse). A residual of +0.046 mV drifts only about 1 mV in the window, so three decisions were wrong. azero now falls 0.25 us after decide rises, so that the zero takes in that step.

**Loading of the amplifier.** At the right end of the rows the comparator's tracks ran for about 300 um beside the amplifier's MIM tracks, and its drops crossed them. in1 carried 28 fF to the 1 nF range's middle node m2, and the comparator's nets together put 6.3 fF on gp and on m2, over the 5 fF that the plan allows. Its tracks also made the channel 13 um taller, which raised the wiring on v1 and d by 27 fF and 15 fF and cost 1 deg of phase margin. The comparator now stands at the left end of the core with its MIM capacitors beside it, so that its tracks share the lowest levels with the buffer's MIM nets but never run beside them. The largest load on an amplifier node is now 0.4 fF (`signoff sim signoff/osalume.toml cmpload`, row cmp_load).

**decide beside the bias lines.** With the comparator at the left, decide ran from the calibration switches across the trim DAC, on the track beside nb, to which it coupled 36 fF, and next to the DAC's gate dl (13 fF). Each rise of decide kicked the output by about 3 mV and three decisions at tt were wrong. Logic nets now have tracks of their own, apart from the analog ones by a free track on each side.

**zero_b beside out1.** Once the comparator stood on its own, zero_b's drop from the PMOS zero switch lay beside out1's along the whole channel (5.7 fF, against 1.1 fF from zero). When azero fell, zero_b kicked out1 by 38 mV, which reached in1 through the inverter and the wiring as a step of +1.8 mV, and three decisions at tt were wrong. Removing that one capacitor from the extracted netlist took the step to -0.08 mV. The comparator's devices now have their drops 2.4 um apart instead of 0.8 um, which cut the coupling to 2.5 fF, and every decision is right.

## Open items

The calibration testbench was run without mismatch. The trim logic must meet both timing rules in the Calibration section, and must let azero fall after decide rises, as the testbench does.
