# Trim DAC

The offset trim is a current DAC, osalume_trim_dac, whose eight binary weights are steered between two buses. Each bus reaches its folding node of stage 1 (fold1 or fold2) through a PMOS cascode whose gate is on stage 1's cascode bias, pc. Every weight is always on, so the DAC's total current into the folding nodes is the same at every code and only its split moves. Each folding source is weaker by half that total (0.4 uA at tt), so that at code 128 the branches, d, FF1 and the class-AB currents sit where they were signed off.

| Part | Devices | Current |
|---|---|---|
| Reference | a 8/2 um mirror of the nb diode, into eight 4/4 um PMOS diodes, one of which is copied into ten 2/8 um NMOS diodes | 4 uA, then 0.5 uA, then 50 nA a sink |
| Upper weights (bits 7 to 4) | 4/4 um PMOS units on the gate ug, filtered from the diode net dg of two sinks into two diode units | 50 nA a unit, 16 LSB |
| Lower weights (bits 3 to 0) | 4/4 um PMOS units on the gate dl, fed by one sink into eight diode units; bit 0 and the termination are two units in series | 6.25 nA a unit, 2 LSB |
| Steering switches | minimum PMOS pairs, driven by the code and its inverse | at most 0.4 uA |
| Output cascodes | 1/2 um lvt PMOS on pc, one a bus | 0 to 0.8 uA |

The LSB is about 3.1 nA, so a step moves the difference between the folding nodes by about 6.3 nA. The input-referred step is that difference over gm1, and the range is 128 such steps on each side of code 128.

## Measured

These figures are from the extracted core with the bias as schematic, from `signoff sim signoff/osalume.toml trim` at the eight corners and `signoff sim signoff/osalume.toml foldload`, on the layout of the commit that adds the trim. `make trim-sweep` records every code at tt, ff_cold and ss_hot in doc/trim-sweep.md.

| Figure | Worst | Where | Budget or row |
|---|---|---|---|
| Range from code 128 to either end code | 11.08 mV | ss_cold | at least 10 mV (trim_range) |
| Largest step across the major carries | 0.092 mV | ff_hot | at most 0.15 mV (trim_step) |
| Mean step from code 0 to code 255 | 0.112 mV | ff_hot | at most 0.1 mV, the plan's budget (trim_lsb, open) |
| Wiring on fold1 and fold2 | 65.9 fF, 63.9 fF | every corner | at most 50 fF above the core before the DAC, 55.1 fF and 53.0 fF |
| Input noise at 10 kHz, code 128 / codes 88 to 168 / end codes, before the gate filter | 52.3 / 55.0 / 74.4 nV/rtHz | ss_hot | at most 60 nV/rtHz, taken at code 128 (noise_10k) and at codes 0 and 255 (noise_10k_end_codes) |

The noise at codes other than 128 comes from `build/endnoise`, a copy of the noise bench's deck at ss_hot with the code pins changed by hand, and is not a sign-off run. At code 128 the reference chain's noise reaches both folding nodes equally and cancels. Towards an end code more of the DAC's current, and so more of that correlated noise, goes to one node. Within 40 codes of mid-scale, which covers more than two sigma of the untrimmed offset, the noise stays under 55 nV/rtHz.

## Failures met

**M-2M ladder.** The plan's M-2M divider split its current 1.8 to 1 a rung in these models, not 1 to 1, because the halves of a rung do not see the same drain voltage in weak inversion. The lower bits use unit devices off a diode array instead.

**Wide weights.** Units wider than about 7 um fall in other model bins and carried 30% less current than the same area of 4 um units. Every weight is made of 4/4 um units, one device a unit.

**Narrow sinks and series stacks.** A narrow sink for the LSB moved by 25% over the corners, and a stack of units in series by 10%. The sinks are 2/8 um mirrors of equal devices, and only bit 0 and the termination use a series pair.

**Short sink mirror.** At 2 um the sinks' drain voltage moved the unit current by 10% at ff_hot, so they are 8 um long.

**Split reference mirror.** The layout drew the 8 um wide reference mirror as two 4 um fingers, which fall in another model bin than the schematic's single device. The extracted range at ss_cold fell to 9.57 mV while the schematic gave 10.54 mV. The layout now draws that device as one finger, and the extracted range at ss_cold is 11.08 mV.

**Loading of the folding nodes.** In the first drawing each steered net (n0 to n7) was joined to a folding node through an on switch, whose few kilohms hide nothing at the loop's frequencies, so the folding nodes carried the wiring of every steered net. At code 128 the DAC added about 180 fF to fold1 and 390 fF to fold2, and the extracted phase margin at ss_cold_lowrc fell from 68.7 deg (core before the DAC) to 60.8 deg for 500 pF. Four layout attempts were made before the circuit was changed, each run with `signoff sim signoff/osalume.toml foldload` or the same sums by hand, and the loop bench at ss_cold_lowrc.

| Attempt | fold1 added (fF) | fold2 added (fF) | Phase margin, 500 pF (deg) | Least of 30 samples (deg) |
|---|---|---|---|---|
| First drawing | 179 | 388 | 60.8 | not run |
| Steered nets and folding nodes on the tracks nearest the P row | 83 | 382 | not run | not run |
| Bit 0 and the termination moved next to the switches | 93 | 349 | 61.4 | 53.5 |
| Lower-bit switches between the lower and upper units | 104 | 257 | 62.1 | 57.1 |

Layout could not go further, because each 4/4 um unit carries about 4.7 fF of its own bar and drop wiring, and at code 128 the 28 units of bits 6 to 0 all hang on fold2. The fix was in the circuit. Each bus now reaches its folding node through a cascode on pc, so the folding node sees only the cascode's drain, and the bus's wiring is divided by the cascode's gain. With the bus about 90 mV above its folding node at ss_cold, the cascode stays saturated at code 128, and at the end codes the units keep 150 mV across them. A 3 um long cascode left the units too little and cut the range at ss_cold to 9.5 mV. With the cascodes the folding nodes carried 53.8 fF and 49.6 fF, and the phase margin at ss_cold_lowrc was 65.9 deg for 500 pF and 69.1 deg for 1 nF, with a least of 58.8 deg and 63.1 deg over 30 mismatch samples. The comparator, the grouped tracks and the class-AB repair that followed leave the folding nodes at 65.9 fF and 63.9 fF, and the sign-off run's least phase margin at 69.1 deg (500 pF) and 72.1 deg (1 nF), with 67.0 deg and 70.3 deg over 30 mismatch samples.

## Carries under mismatch

The rounding search keeps a part within 0.15 mV only where a carry's step is at most 0.3 mV, and the step must stay positive for the search to be monotonic there (design review, fourth round, V11). The rows trim_carry_mismatch and trim_carry_mismatch_positive take the three major carries in each of 30 mismatch samples at ff_hot, where the mean step is largest. Both rows are missed. These figures are from `signoff sim signoff/osalume.toml trim --corner ff_hot --samples 30` on the extracted core with the bias as schematic.

| Carry | Without mismatch (mV) | Least of 30 (mV) | Largest of 30 (mV) | Sigma (mV) |
|---|---|---|---|---|
| 63 to 64 | 0.092 | -0.109 | 0.401 | 0.119 |
| 127 to 128 | 0.091 | -0.333 | 0.437 | 0.206 |
| 191 to 192 | 0.092 | -0.109 | 0.401 | 0.120 |

21 of the 30 samples miss, 8 with a carry over 0.3 mV and 14 with one under 0.01 mV (one sample has both). The sign-off run of commit d461f8a, whose pin devices are longer and whose samples are therefore drawn afresh, gives -0.423 mV (sample 27) to 0.446 mV (sample 3) at ff_hot, with 18 of 30 samples out, and its trimmed_offset is at most 0.071 mV. The worst are sample 11 (0.437 mV at 127 to 128) and sample 5 (-0.333 mV at 127 to 128). The same bench at ss_hot, run by hand and not a row, gives -0.324 mV (sample 5) to 0.397 mV (sample 7), with 23 of 30 samples outside.

The rounding search still meets trimmed_offset in these draws, because a wrong carry hurts only the parts whose untrimmed offset lands on it. From `signoff sim signoff/osalume.toml trimsearch --samples 30` on the extracted core, the largest offset left is 0.101 mV at tt (sample 11), 0.070 mV at ff_hot (sample 14) and 0.112 mV at ss_cold (sample 15), against 0.15 mV. The row now runs at ff_hot and ss_cold, where the mean step is largest and smallest (design review, fourth round, V6), in place of ss_hot and ff_cold.

The cause is the units' threshold mismatch in weak inversion, where a threshold error ΔVt moves a unit's current by ΔVt/(n·kT/q). The kit draws a 4/4 um pfet_01v8 unit's threshold with a sigma of 1.46 mV (5.86 mV·um over the square root of its area), about 3.6% of its 50 nA when hot. At 127 to 128 the eight units of bit 7 replace the seven of bits 6 to 4 and the lower half, so the branch current's error is about sqrt(15) × 1.8 nA = 7 nA, twice that between the folding nodes, and 0.2 to 0.25 mV over gm1. Every sample can pass only if that sigma is about one third of the 3.1 nA LSB, seven times less. Mismatch falls with the square root of area, so binary units would need about 49 times their area (some 13,000 um2 for the upper half and its diodes). Strong inversion matches better for the same area but needs more drain voltage than the 0.15 V to 0.2 V that the folding nodes and the cascodes leave the units at ss_cold.

Larger upper units were tried on the schematic (`signoff sim signoff/osalume.toml trim --schematic --corner ff_hot --samples 30`). With 7/7 um upper units and diodes, three times the area, the sigma of the 127 to 128 step fell from 0.177 mV to 0.104 mV, as the square root of the area predicts. The step without mismatch fell from 0.089 mV to 0.034 mV, because the upper and lower halves no longer share one unit geometry, which moves their current ratio in these models. 19 of 30 samples still missed (20 with 4/4 um units). The change was not kept. It misses the rows, and its 17 larger devices would lengthen the input group's row by about 50 um, past the area goal.

Two segmented DACs followed, each designed on the schematic and not drawn, with the lower half, the reference and the cascodes as built. In both the upper four bits drive a thermometer of 15 equal segments of 16 LSB, so that a major carry swaps one segment against the lower half instead of fifteen units against fifteen. A segment goes to the rank below or above its row by trim5 and trim4 (two gates make the column signals), and each rank goes to bus1 or bus2 by trim7 and trim6. The figures are from `signoff sim signoff/osalume.toml trim --schematic --corner ff_hot --samples 30`, in mV.

| Carry | Binary, as built | 15 segments of one 4/4 um unit | 15 segments of four 4/4 um units |
|---|---|---|---|
| 63 to 64: least, largest, sigma | -0.157, 0.297, 0.115 | -0.034, 0.227, 0.061 | 0.025, 0.205, 0.052 |
| 127 to 128 | -0.378, 0.383, 0.177 | -0.028, 0.234, 0.063 | 0.010, 0.207, 0.052 |
| 191 to 192 | -0.159, 0.297, 0.116 | -0.074, 0.289, 0.073 | -0.029, 0.247, 0.054 |
| Samples out of 30 | 20 | 5 | 1 |

With one unit a segment (the DAC grows from 97 to 133 devices, about 60 um more row, which is past the area goal) the carries stay under 0.3 mV in every sample, so trim_carry_mismatch would be met on the schematic, but five samples still have a carry under 0.01 mV. Range, carries and mean step without mismatch are within 0.01 mV of the binary DAC at every corner (range 10.54 mV at ss_cold, mean step 0.110 mV at ff_hot), and pd_current_logic_levels is 0.148 uA. Four units a segment (51 more units, some 360 um to 415 um more row) leaves one sample out, at -0.029 mV. What remains is shared by every carry: the sinks xs0 and xs1 against xs2, and the diodes of the two halves, move the upper segments against the lower half by the same amount in a sample. Splitting that part from the units' own by regression over the samples gives 0.054 mV shared and 0.038 mV own with one unit a segment, and 0.048 mV and 0.023 mV with four. Two sinks into sixteen lower diodes cut the shared part only from 0.053 mV to 0.042 mV over 100 samples. With a mean step near 0.1 mV at ff_hot, every sample stays between 0.01 mV and 0.3 mV only if a carry's sigma is near 0.03 mV. The shared part would then have to fall to about 0.02 mV, which takes sinks and diodes of some six times their area on top of the four-unit segments.

These are the three recorded attempts for trim_carry_mismatch and trim_carry_mismatch_positive (larger units, one-unit segments, four-unit segments). Within the area goal the carries stay out of reach, and both rows stay on the pending list with the binary DAC's drawn figures.

## The step budget

The plan asks for a step of at most 0.1 mV at every corner and a range of at least ±10 mV. The DAC's current follows the bias current, while gm1 in weak inversion is that current over n·kT/q, so the step grows with absolute temperature. The measured mean step runs from 0.087 mV (ss_cold) to 0.112 mV (ff_hot), a ratio of 1.29. A range of 10 mV at the smallest step needs 0.078 mV at ss_cold, and 1.29 times that is 0.101 mV at ff_hot. Both budgets can therefore be met together only with no margin at all, which scaling the DAC cannot give. The rows that the specification's trimmed offset rests on, trim_step (every step under 0.15 mV) and trimmed_offset, are met. The mean step stays open as trim_lsb on the pending list, with these three attempts, each a narrower reference mirror (all else as in the commit that adds this note), from `signoff sim signoff/osalume.toml trim --schematic --corner ss_cold,ff_hot,ss_hot`.

| Reference mirror width | DAC current | Range at ss_cold | Mean step at ff_hot | Mean step at ss_hot |
|---|---|---|---|---|
| 8 um (as built) | 1 | 10.54 mV | 0.110 mV | 0.105 mV |
| 7.6 um | 0.95 | 10.01 mV | 0.105 mV | 0.099 mV |
| 7.36 um | 0.92 | 9.68 mV | 0.101 mV | 0.096 mV |
| 7.2 um | 0.9 | 9.47 mV | 0.099 mV | 0.094 mV |

No width meets both budgets, as the ratio predicts. A reference that falls with temperature in proportion to 1/T would remove the spread.

The fourth attempt was such a reference. A pair of input devices (nfet_01v8_lvt, 8/2 um each, on a 2 uA tail from nb, so at the input pair's current density) took the place of xq. Its gates were driven apart by 0.5 uA from the pr mirror through a res_high_po resistor of 0.35 um by 55 um, and the difference of its drain currents, taken through PMOS mirrors and an NMOS mirror, fed the nr diodes. That difference is gm1 times the resistor's voltage, so the step became that voltage times a fixed ratio. These figures are from `signoff sim signoff/osalume.toml trim --schematic` at every corner, on the schematic with the replica in place.

| Corner | Range (mV) | Mean step (mV) |
|---|---|---|
| tt | 12.38 | 0.097 |
| ss_cold | 11.85 | 0.093 |
| ss_hot | 13.70 | 0.108 |
| ff_cold | 11.13 | 0.087 |
| ff_hot | 12.23 | 0.096 |
| ss_cold_lowrc | 9.06 | 0.071 |
| ff_hot_lowv | 11.57 | 0.091 |
| ff_cold_highrc | 14.49 | 0.114 |

The temperature spread is gone (0.093 mV at ss_cold against 0.096 mV at ff_hot), but the step now follows the poly resistor, whose sheet resistance moves by +14% and -15% at the high and low corners while the bias current comes fixed from outside. The spread over the corners is 1.60 to 1 against the 1.27 to 1 that the two budgets leave (a step of at most 0.1 mV, and at least 0.078 mV for a range of 10 mV). A longer or shorter resistor only scales the whole table. The replica was therefore not kept, and the DAC is as before. A voltage drop made from the bias current can't meet both budgets, because every poly resistor of the kit moves by about 14% over its corners. The step needs a voltage that is flat over process and temperature (a bandgap-derived current, or a bias current that is itself a voltage over the same poly resistor), or a ninth bit, and trim_lsb stays open.

## Gate filters, a first cut that was not kept

At the end codes the DAC's reference chain reaches one folding node, and without a filter the input noise at 10 kHz was 74.4 nV/rtHz at ss_hot on the extracted core (row noise_10k_end_codes), against 52.3 nV/rtHz at code 128. A first cut of filters on the unit gates was designed, drawn and extracted, and was not kept. Its design and figures are recorded here.

Each diode net (dg, dl) reached its units' gates (ug, ul) through a pseudo-resistor, a 0.42/4 um PMOS with its gate on the unit side, into the units' own gate capacitance (0.9 pF and 0.65 pF), about 160 GOhm at ss_hot. The pseudo-resistor and its switches stood in an n-well tied to the diode net, because in the vdd well the simulator's junction conductance (1e-12 S) alone moved the held gate by millivolts. A wake timer (two ramps held at vdd in power-down and run down by sinks on nr into a 6/5 um NMOS capacitor) closed the bypass in power-down and opened it 11.6 us (ss_hot) to 14.2 us (ff_hot) after pd fell, in two steps: a 0.42/0.35 um lvt switch first, the only one that conducts at ss_cold where dg sits 0.54 V over vss, and a 0.84/0.15 um standard switch with a half-size dummy at least 2 us later. One lvt switch with a dummy had left 0.1 mV to 0.4 mV at the end codes, of a sign that changed with the corner. Note that such charge-injection figures moved by 0.14 mV between ngspice's default mode and the hsa compatibility mode in which signoff runs it, so take them through `signoff sim`. A boost of about 200 nA on each diode net for the first half of the bypass time brought dl down from vdd, which alone took about 20 us.

| Row | Schematic | Extracted first drawing | Limit |
|---|---|---|---|
| noise_10k_end_codes | 54.2 nV/rtHz (ss_hot, code 255) | 55.7 nV/rtHz (ss_hot, code 255) | at most 60 |
| noise_10k, code 128 | 50.8 nV/rtHz | 52.0 nV/rtHz | at most 60 (stretch) |
| trim_wake | 0.044 mV | 0.388 mV (ss_hot, code 255, 500 pF) | at most 0.05 |
| trim_hold | 0.015 mV | 0.632 mV (ff_hot, code 255) | at most 0.05 |
| dac_gate_coupling | | 0.056 fF | at most 0.5 |

These are `signoff sim signoff/osalume.toml BENCH` runs, with and without --schematic, of that circuit. The filtered gates are hold nodes, so any charge that reaches them stays. The extraction put 3.1 fF from the timer's ramp to ug, where their spine lines ran side by side, and 5.0 fF from fbg, the fb input device's gate, to ug in stage 1's channel. The ramp kept falling after the bypass opened, and fbg follows each input step. The drawing, with the timer and filters beside the comparator, also came to 62,018 um² against the 60,000 um² goal: six more spine lines and two more track levels in three channels. Placing the filters beside their units instead made the input and DAC groups 22 um longer (65,133 um²).

A filter that is kept must therefore come with room. The held gates need a rail or a quiet net beside them on every track and spine line, the timer's nets must stay inside one group, and the drawing must come to at least 2,000 um² less than the first cut's. Without a filter the gates are diodes again, and the trim after wake-up and through the settle steps is back within 0.03 mV at every corner (trim_wake and trim_hold on the extracted core).

## Gate filters, a second attempt that was not kept

The second attempt kept the first cut's scheme for the upper gate only (the lower gate stays a diode: with the upper filter alone the noise at ss_hot, code 255 was 54.2 nV/rtHz on the schematic, the same as with both) and drew it inside one group. The pseudo-resistor was a 0.42/1 um PMOS, dg to ug, in an n-well on dg with the switches. The bypass opened in two steps: a 0.84/0.35 um lvt switch with a 0.42/0.35 um dummy on a slow edge, then a 0.84/0.15 um standard switch with a 0.42/0.15 um dummy on a fast edge. One ramp timer (a 6/4 um NMOS capacitor held at vdd in power-down, run down by a 0.42/4 um sink on nr) drove both releases, the lvt one through a skewed inverter. The timer's devices stood in the gaps between the upper code inverters and in their own islands, under the upper units in the input group, with the filter's well beside them, and ug took the top track level. The core came to 59,635 um².

| Row | Schematic | Extracted | Limit |
|---|---|---|---|
| noise_10k_end_codes | 54.2 nV/rtHz (ss_hot, code 255) | 55.8 nV/rtHz (ss_hot, code 255) | at most 60 |
| trim_hold | 0.017 mV | 0.024 mV | at most 0.05 |
| trim_wake | 0.043 mV (ss_cold, code 0, 1 nF) | 0.104 mV (tt, code 255, 500 pF) | at most 0.05 |

These are `signoff sim signoff/osalume.toml BENCH --samples 0` runs with and without --schematic. Only trim_wake was missed, but that row is met by the DAC as built, so the filter was not landed. The standard switch's opening left ug 0.51 mV under dg at tt (an ngspice rerun of the signoff deck with the filter's nodes saved), and about 0.2 mV of trim moves with each millivolt on ug at the end codes. The wiring from the two gate lines of the standard switch onto ug did not cancel. bypass, which falls, had 1.16 fF to ug and bypassb, which rises, 0.87 fF. ug's drops from the filter's devices rose through the timer's tracks in the channel, and the dummy's gate drop stood between two of them.

The drawing was changed to balance that wiring, each variant run with `signoff sim signoff/osalume.toml trimwake --samples 0 --at code=0,255 --at range_1n=0` on the extracted core. The table gives the shift of the offset at code 0 with the 500 pF line, positive where the trim grew (ug fell).

| Variant | bypassb to ug (fF) | tt | ss_cold | ss_hot | ff_cold | ff_hot | ff_hot_lowv |
|---|---|---|---|---|---|---|---|
| As drawn | 0.87 | +0.098 | -0.077 | +0.091 | +0.074 | +0.045 | +0.013 |
| Standard switch with ug next to its gate drop | 2.38 | -0.410 | | | | | |
| The same, drops 2.4 um apart | 1.35 | -0.059 | | | | | |
| The same, 3.2 um apart | 1.23 | -0.019 | -0.150 | -0.013 | -0.055 | -0.035 | -0.078 |
| The same, 4.2 um apart (59,941 um²) | 1.15 | +0.009 | -0.128 | +0.012 | -0.026 | +0.002 | -0.052 |
| The lvt switch opening last, drops as drawn | 0.85 | -0.018 | -0.043 | -0.004 | -0.080 | -0.138 | -0.114 |

Balanced wiring brings every corner but ss_cold to within 0.052 mV. ss_cold fails for another reason. There dg sits 0.548 V over vss and the standard switch hardly conducts, so the lvt switch's release is the real opening. Its slow edge lifted dg by 1.2 mV through the 1.67 fF of wiring between early and dg, and the weak standard switch let ug follow part of it, so ug ended 0.45 mV over dg. The extracted timer also opened the bypass only 19.5 us after pd at ss_cold, so the buffer's own settling still added about 0.04 mV at 20 us. Opening the lvt switch last fixed ss_cold but not the fast corners. There the bypass edge lifted dg by 15 mV at ff_hot, and the lvt switch's larger channel charge left ug 0.67 mV over dg.

With the filter's devices in the units' row over the channel, ug's drops are short and cross no timer track. The gate lines had a third of the wiring onto ug (0.48 fF and 0.31 fF), and the shift at tt was 0.004 mV to 0.008 mV. That row is the input group's longest, though, and the core came to 65,333 um². Moving the upper code inverters' PMOS under the channel brought it to 62,958 um², because the code nets then overlapped and took five more track levels. Moving the two upper diodes under the channel instead brought it to 61,975 um².

The first two cuts are the first two attempts for noise_10k_end_codes and trim_wake together. The third, below, is the one built.

## Gate filters as built

The third attempt is the second with two changes, and it is the DAC as built. Only the upper gate is filtered. On the schematic the noise at ss_hot, code 255 was 54.2 nV/rtHz with the upper filter alone and with both, because the upper half carries sixteen times the lower half's current a unit.

| Device | Size | Why |
|---|---|---|
| xfg, pseudo-resistor dg to ug | pfet 0.42/1 um, gate on ug | about 160 GOhm at ss_hot into the units' 0.9 pF, a corner near 1 Hz |
| xbg, lvt switch, and its dummy xzg | pfet_01v8_lvt 0.84/0.35 um and 0.42/0.35 um | the only switch that conducts at ss_cold, where dg sits 0.55 V over vss |
| xhg, standard switch, and its dummy xyg | pfet 0.84/0.15 um and 0.42/0.15 um | less channel charge than the lvt switch, so it opens last where it conducts |
| Timer | a 0.42/4 um sink on nr into a 6/4 um NMOS capacitor, held at vdd in power-down | releases after dg has settled within 0.1 mV, about 16 us at ss_cold |
| Release of the lvt switch | a skewed inverter (2/0.5 um over 0.42/4 um) and two minimum inverters | opens it 1.6 us to 4.2 us before the standard switch |

All five filter devices stand in an n-well on dg, so that no junction on ug has a voltage across it.

The first change squares the lvt switch's release. Its gate now comes through two minimum inverters after the skewed one (earlys), and the skewed inverter's slow edge stays inside the timer. On the switch that slow edge had lifted dg by 1.2 mV at ss_cold, and ug kept part of it. The second change is in the drawing. Each switch is drawn with ug next to its gate drop, as its dummy is, and with its own drop pitch (1.0 um for the lvt switch, 0.85 um for the standard one). The pitch sets how much wiring its gate line has onto ug against its dummy's line, which moves the other way. On the extraction that is 2.08 fF against 1.80 fF for the lvt pair and 2.10 fF against 2.24 fF for the standard pair. The pitches were chosen from these runs of `signoff sim signoff/osalume.toml trimwake --samples 0 --at code=0,255 --at range_1n=0` on the extracted core. Each value is the worst of the eight corners and both codes, with ss_cold apart because the lvt pair sets it.

| lvt pitch, standard pitch (um) | Worst but ss_cold (mV) | ss_cold, ss_cold_lowrc (mV) |
|---|---|---|
| 0.6, 0.6 | 0.106 | 0.216 |
| 1.6, 0.9 | 0.037 | 0.156 |
| 1.2, 0.9 | 0.050 | 0.092 |
| 1.0, 0.75 | 0.081 | 0.062 |
| 1.0, 0.85 (as built) | 0.035 | 0.026 |

The core stays 312.9 um by 190.6 um (59,635 um²), with DRC and LVS clean (`signoff run signoff/osalume_core.toml`). The filter's figures from `signoff run signoff/osalume.toml` at commit b4a6ae2, on the extracted core with the bias as schematic:

| Row | Figure | Where | Limit |
|---|---|---|---|
| noise_10k_end_codes | 55.8 nV/rtHz | ss_hot, code 255 | at most 60 |
| noise_10k (stretch, code 128) | 52.2 nV/rtHz | ss_hot | at most 60 |
| trim_wake | 0.036 mV | tt, code 255, 1 nF | at most 0.05 |
| trim_hold | 0.022 mV | ss_cold, code 0 | at most 0.05 |
| dac_gate_coupling (ug, dg, dl) | 0.052 fF | tt | at most 0.5 |
| pd_current_logic_levels | 0.173 uA | ff_cold, 85 C | at most 1 |

On the schematic trim_wake is 0.036 mV as well (ff_hot, code 255). The filter costs trim_hold some margin (0.0005 mV with the units on dg). An ngspice rerun of the settle deck at ss_cold, code 0, with ug and dg saved shows why: while the output rises to 1.3 V, ug and dg part by up to 1.2 mV, and the step leaves ug 0.11 mV off, which the pseudo-resistor does not return within the bench. The falling step leaves 0.004 mV.

### The wait after power-down

The timer releases the lvt switch 10.1 us (ff_hot_lowv) to 18.2 us (ss_cold) after pd falls, and the standard switch 12.5 us to 19.8 us, on the extracted core. These are an ngspice rerun of the trimwake deck at each corner with the gate lines saved, codes 0 and 255 in both ranges, and no mismatch. The timer's sink and capacitor were not sampled for mismatch. **The trim logic waits 25 us after pd falls before its first decision.** That is 5 us, a quarter, past the slowest release, so that ug has settled before any decision.

The planted fault gate_filter_bypass_phase drives the standard switch from bypass, its dummy's line. The switch is then open while the timer runs and closed for good once it has run. noise_10k_end_codes catches it at 76.0 nV/rtHz (ss_cold, code 255).
