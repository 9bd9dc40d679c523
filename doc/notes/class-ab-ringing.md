# Class-AB ringing during the falling step

The settle bench steps the input from 1.3 V to 0.8 V with 500 pF on the line. While stage 1 slews, the output should fall at a steady rate and then settle without turning back. The settle bench prints reversal_mv, the largest rise of out above its running minimum between the falling edge and the output's 1% settling, and the row settle_down_reversal holds it under 1 mV at every corner. Figures below are from `signoff sim signoff/osalume.toml settle --schematic --samples 0` unless they say otherwise.

## Cause

While the output sinks the slew current (about 220 uA into 500 pF), gn rises by about 0.1 V, and the floating NMOS of the class-AB pair, whose source is gn, turns off (0.5 uA against 8 uA at rest). gp is then held by the floating PMOS alone, and gn is left with the drains of the floating PMOS, FF1 and the fixed sink and the gate of MN. Ra and Ca, which damp both gates while the pair conducts, hang on gp only. gn therefore integrates the difference between stage 3's current and the sink on its own 0.3 pF, the loop inside Cm has two integrators and almost no damping, and gp and gn ring (about 12 MHz on the schematic at tt and 8 MHz on the extracted core). FF1 cannot help, because d has fallen to 0.42 V and cut it off.

A second effect sets the figure on the schematic. When stage 1 leaves slewing, d returns from 0.42 V to 0.8 V in about 40 ns, and FF1 steps from nothing to its 3.5 uA quiescent current into gn before stage 3's current has risen to match. Both gates are pulled down together, MP's current rises from 45 uA to 90 uA while MN's falls to 55 uA, and the output turns up by 1.4 mV (tt) to 2.6 mV (ff_hot) about 15 mV above its final level.

## Attempt 1: Ra and Ca split between the gates

Half of Ca (two of the four 1.25 pF units) was moved from gp to gn, with a middle node, a clamp and an Ra of its own. Each half has two Ra units in series, so that while the pair conducts the gates still see 5 pF and one Ra unit, which is what the replica of row ra_value measures. The 1 nF range's branch was split in the same way.

The ringing went away. The peak-to-peak of gn between 15.3 us and 15.9 us fell from 87 mV to 4.5 mV at tt and from 98 mV to 5.5 mV at ff_hot, and the staircase left the output. reversal_mv did not improve (0.53 mV to 2.50 mV, six corners over 1 mV), because the kick from FF1 at the end of slewing was unchanged.

## Attempt 2: a keeper on d

A standard-threshold NMOS of 1 um by 1 um, drain on vdd, gate on vfn and source on d, was added to FF1. While stage 1 slews it holds d at 0.53 V to 0.62 V, so FF1 keeps a small current and returns to its quiescent current gently. At rest it sits about 0.2 V below its threshold, and the settled error against the input did not move (within 2 uV). In power-down vfn is low, so the keeper is off.

With both changes, reversal_mv is at most 0.33 mV (ff_cold) and zero at six corners, so the row is met on the schematic. The keeper slows the end of the falling step a little (settle_down 1.67 us against 1.64 us, at ss_cold).

| Corner | Before (mV) | Attempt 1 (mV) | Attempt 2 (mV) |
|---|---|---|---|
| tt | 1.42 | 1.60 | 0 |
| ss_cold | 0.84 | 0.71 | 0 |
| ss_hot | 0.72 | 0.53 | 0 |
| ff_cold | 1.46 | 2.42 | 0.33 |
| ff_hot | 2.61 | 2.50 | 0.006 |
| ss_cold_lowrc | 1.48 | 1.46 | 0 |
| ff_hot_lowv | 1.39 | 1.37 | 0 |
| ff_cold_highrc | 1.73 | 1.49 | 0 |

The benches loop, settle, wake, oppoint, noise and pd, then inrange, buffer and model, were run on the schematic at every corner before and after. Every row is still met. The worst phase margin rose from 76.2 deg to 78.8 deg, the worst bandwidth fell from 1.254 MHz to 1.244 MHz, wake-up took 1.58 us against 1.55 us, and the other worst cases did not move. The mismatch rows drew different samples, because the added devices shift the random sequence.

## The extracted core

With the new devices in the floorplan (LVS clean), the extracted core no longer shows the staircase, and gn's ringing during slewing fell from 292 mV to 46 mV peak-to-peak at tt on its first extraction. On the layout of the commit that adds the trim, reversal_mv from the sign-off run is 1.14 mV (tt), 0.66 mV (ss_cold), 0 (ss_hot), 4.18 mV (ff_cold), 2.89 mV (ff_hot), 3.34 mV (ss_cold_lowrc), 1.58 mV (ff_hot_lowv) and 1.40 mV (ff_cold_highrc), so the row is met at two corners and stays on the pending list. Before the change it was 6.8 mV to 33 mV on the extracted core. What is left is an undershoot after slewing that rings back near 4 MHz. Before the change, the extracted loop crossed -180 deg at 4 MHz to 5.6 MHz with 8.1 dB to 12.2 dB of gain margin, and its closed-loop response peaked by 4.1 dB to 5.5 dB near 4 MHz, against about 2.5 dB near 6 MHz on the schematic. That peaking belongs to the drawn core's small-signal loop, not to the class-AB control, and the phase-margin rows do not see it. The worst phase margin of that run is 69.1 deg (500 pF, ff_hot_lowv) and 72.1 deg (1 nF).

Note that the split trades gain margin for phase margin on the extracted core. The worst phase margin rose from 60.8 deg to 64.0 deg (500 pF range), but the gain margin fell to 6.8 dB to 9.1 dB and the peaking rose by 0.6 dB to 1.1 dB. On the schematic the gain margin fell by up to 2.7 dB (worst 13.1 dB). Keeping gp's RC whole and giving gn only 1.25 pF with four Ra units in series removed the ringing on the schematic as well, and left the extracted gain margin within 1 dB of its old value, but cost 2.5 deg of phase margin there (58.3 deg at ss_cold_lowrc).

## Attempt 3: FF1's signal device halved

FF1's signal device and its range finger were narrowed from 2 um to 1 um (4 um long), the size of stage 1's lower mirror device, so that FF1 steps back into gn with half the current as slewing ends. Everything else was as in the commit that adds this section. The core was drawn again (DRC and LVS clean) and `signoff run signoff/osalume.toml` was run on its extraction.

The row was met at every corner, with reversal_mv at most 0.21 mV (tt) and zero at six corners. The worst phase margin in the 500 pF range fell from 69.1 deg (ff_hot_lowv) to 65.0 deg (ss_cold_lowrc), the least mismatch sample from 67.0 deg to 61.0 deg, and the bandwidth at ss_hot from 1.23 MHz to 1.14 MHz. The least class-AB quiescent current under mismatch rose from 33.5 uA to 39.6 uA. Every other row stayed met except one locked row, model_settling, which the change broke at three corners:

| Corner | Model, down (us) | Transistors, down (us) | Error |
|---|---|---|---|
| ff_cold | 1.188 | 1.017 | 16.8% |
| ff_hot | 1.380 | 1.175 | 17.5% |
| ss_cold_lowrc | 1.302 | 1.116 | 16.7% |

The change was therefore not kept. The waveforms show why it met the row without curing the ring. At ff_cold the output still turns back by about 3 mV near 4 MHz, but now after it has entered the 1% band, where the row no longer looks. The transistors' falling step then settles at its first entry into the band, about 0.17 us before the model's step, whose inner loop is better damped. Any change that keeps the output inside the band after its first entry at ff_cold shortens the transistors' settling in the same way, so this row and model_settling can both be met only where the ring itself is damped.

## Cause: the drawn core's wiring

The settle and loop decks of the sign-off run were run again in ngspice on copies of their extracted netlists, once as drawn and once with every wiring capacitance under 60 fF halved. The plate-to-plate capacitances of the MIM arrays and the few couplings to the rails above 60 fF were kept. Nothing else changed.

| Corner | reversal_mv, as drawn | reversal_mv, wiring halved | Gain margin, as drawn (dB) | Gain margin, wiring halved (dB) |
|---|---|---|---|---|
| tt | 1.12 | 0 | 8.7 | 11.1 |
| ss_cold | 0.62 | 0 | 10.0 | 12.6 |
| ss_hot | 0 | 0 | 9.7 | 12.0 |
| ff_cold | 4.23 | 0.09 | 7.6 | 10.0 |
| ff_hot | 2.87 | 0 | 9.4 | 11.9 |
| ss_cold_lowrc | 3.28 | 0 | 8.2 | 10.9 |
| ff_hot_lowv | 1.55 | 0 | 9.7 | 12.3 |
| ff_cold_highrc | 1.42 | 0 | 9.1 | 11.4 |

The gain margins are read from the 500 pF loop bench's data where its phase first reaches -180 deg. With the wiring halved the phase margin rose by 3 deg to 6 deg at every corner, and the falling step comes into the band without turning back, in 1.13 us at ff_cold against 1.15 us as drawn. The model was not run on these copies. Halving one net at a time moved the gain margin at ff_cold by 0.8 dB (gp), 0.3 dB (v2, d and Ra's middle node m each), 0.1 dB to 0.2 dB (gn and out) and nothing on v1, so no single net sets it. The row therefore stays open on the pending list with its best figure, 4.2 mV at ff_cold on the kept circuit, until the core is redrawn as a compact floorplan whose tracks are a fraction of the one-row drawing's.

## Runs that were not kept

These what-if runs were made on copies of the bench netlists while the cause was sought, and none went into the schematic. The first seven were made on the schematic, the last four on the extracted netlists of the settle and loop decks (500 pF range), and their figure is given at ff_cold.

| Change | reversal_mv at tt | Why it was dropped |
|---|---|---|
| Ra of 50 kOhm and 2.5 pF added on gn, gp's RC kept | 0.23 mV | Halves the gates' Ra and costs 8 deg to 10 deg of phase margin, 51.6 deg at ss_cold_lowrc on the extracted core |
| A second Ra in parallel on gp | 0.68 mV | Same phase margin cost, ringing halved only |
| 2 pF between gp and gn | 2.1 mV | Ringing reduced, kick larger |
| 20 kOhm and 2.5 pF across the floating pair | 1.9 mV | Ringing removed, kick larger |
| Folding sources widened to carry more than the tail | 0.91 mV | Slews faster and rings harder (gn 326 mV peak-to-peak) |
| Ideal clamp holding d above 0.65 V | 0 | Shows the kick's source, and the keeper is its transistor form |
| Keeper alone, Ra and Ca left on gp | 0 (0.14 mV at ff_hot) | Meets the row on the schematic, but gp and gn still ring while stage 1 slews |
| The 1 nF range's idle Ca branch disconnected from gp and gn in the 500 pF range | 3.9 mV (ff_cold) | Gain margin up by 0.2 dB only |
| Ra's four channels shortened to 1.33 um | 3.7 mV (ff_cold) | Phase margin down by 6 deg to 10 deg, and reversal_mv rose at ff_hot_lowv and ss_cold_lowrc |
| The floating pair and its stack twins twice as wide | 5.0 mV (ff_cold) | Gain margin unchanged, phase margin down by 2 deg |
| FF1's signal device three quarters as wide | 3.4 mV (ff_cold) | Met the row at five corners of eight |

## Met on the compact floorplan

The core was redrawn as a floorplan of four groups with short tracks, and stage 3 now runs near 26 uA with stage 2's load twice as wide (doc/notes/compact-floorplan.md). In `signoff run signoff/osalume.toml` on the circuit, layout, model and benches of commit 0d8bbe1, reversal_mv is 0 at every corner on the extracted core, the gain margin of the 500 pF range is at least 11.2 dB (ff_cold), and model_settling is at most 7.5%, so the row is met and left the pending list. FF1's signal device keeps its size.
