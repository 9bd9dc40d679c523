# Offset of stage 1

The first cut gave an offset sigma of 3.1 mV over 30 mismatch samples at tt, against the stretch target of 2 mV. The input pair grew from 12 um by 1 um to 24 um by 2 um and the folding sources from 6 um by 2 um to 12 um by 4 um, keeping their aspect ratios. The sigma is now 1.57 mV. Cm grew from 5.4 pF to 5.8 pF to offset the small rise in gm1, which would otherwise have cut the worst phase margin to 56.7 deg.

A first attempt also enlarged stage 1's mirror and FF1's signal device by four in area. That put about 1.6 pF on d, whose pole then fell near 3 MHz, and the phase margin at ff, 1.62 V, 85 C dropped to 46 deg. The mirror was left at its first size.

## Offset at three corners, 100 samples

`make offset-record` runs the offset bench with 100 fixed-seed mismatch samples at tt, ss_hot and ff, 1.62 V, 85 C, outside CI because it takes several minutes. The record below is from the extracted compact core with the trim DAC at code 128 and the bias as schematic (`signoff sim signoff/osalume.toml offset --samples 100`, one corner at a time, on the layout of the commit that adds this record).

| Corner | Sigma (mV) | Largest magnitude (mV) |
|---|---|---|
| tt | 1.46 | 3.39 |
| ss_hot | 1.49 | 3.52 |
| ff, 1.62 V, 85 C | 1.41 | 3.27 |

Before the trim, the one-row core gave 1.63 mV at tt, 1.67 mV at ss_hot and 1.58 mV at ff, 1.62 V, 85 C, with a largest sample of 5.3 mV.

The locked row takes 30 samples at tt, and its sigma moves with the draw: the same circuit gave 1.41 mV and 1.78 mV on two extractions whose device order differed, so a margin of about 20% to the 2 mV target is needed before the row can be counted on.

## Offset device by device

`make offset-breakdown` moves each transistor's threshold by its own mismatch sigma, one group of parallel fingers at a time, and reads the closed-loop offset from an operating point at tt, on the extracted core and on the schematic. The sigma is the kit's threshold draw, its slope over the square root of the device's area (scaled by the kit's size factor for the standard NMOS). The kit draws no other parameter under mismatch, so the root sum of squares of the shifts is the offset sigma without any sampling error.

| Devices | Kind | Area (um2) | Threshold sigma (mV) | Offset, extracted (mV) | Offset, schematic (mV) | Share, extracted |
|---|---|---|---|---|---|---|
| x1.xm1 (input device) | nfet_01v8_lvt | 48.0 | 0.79 | 0.788 | 0.788 | 24.3% |
| x1.xm2 (fb device) | nfet_01v8_lvt | 48.0 | 0.79 | 0.788 | 0.788 | 24.3% |
| x1.xmf1 (folding source) | pfet_01v8_lvt | 43.6 | 1.65 | 0.777 | 0.758 | 23.6% |
| x1.xmf2 (folding source) | pfet_01v8_lvt | 43.6 | 1.65 | 0.761 | 0.745 | 22.6% |
| x1.xm3, x1.xm4 (triode mirror), each | nfet_01v8 | 4.0 | 2.07 | 0.203 | 0.217 | 1.6% |
| x1.xmc1, x1.xmc2 (cascodes), each | pfet_01v8_lvt | 4.0 | 5.45 | 0.109 | 0.097 | 0.5% |
| x1.xn1, x1.xn2 (mirror cascodes), each | nfet_01v8 | 16.0 | 0.89 | 0.093 | under 0.09 | 0.3% |
| Every device (root sum of squares) | | | | 1.599 | 1.581 | |

The four devices of stage 1's differential path carry 95% of the variance. The input pair moves the offset one for one with its threshold. The folding sources move it by gm of the source over gm1, about 0.47, but they are lvt PMOS, whose threshold the kit draws twice as wide (10.9 mV·um against 5.46 mV·um), so at nearly the same area they weigh as much as the pair. The trim DAC, the comparator, the calibration switches and every later stage each stay under 0.2% of the variance.

## Why the sampled sigma fell

The design review's fourth round (V7) found 1.18 mV on the extracted one-row core and 1.39 mV on the schematic with 100 samples at tt, against the 1.63 mV recorded before the trim. The breakdown shows that the circuit's sigma did not fall: it is 1.60 mV on the extracted core and 1.58 mV on the schematic. The trim DAC adds 0.08 mV in quadrature (the bias 0.06 mV), and by hand calculation the narrower folding sources (10.9 um at 4.0 uA instead of 12 um at 4.4 uA) lower their part by about 5%.

What moved is the sampled estimate. ngspice hands each instance its draws in netlist order, so the same 100 seeds give every netlist its own set of draws, and the schematic, the one-row extraction and the compact extraction are independent sets. The standard error of a sigma from 100 samples is about 7% (0.11 mV). The schematic's 1.39 mV lies 1.7 standard errors under 1.60 mV, and the compact extraction's 1.46 mV lies 1.3 under it. The one-row core's 1.18 mV lies 3.7 standard errors under it, which chance explains only rarely. That core is no longer built and was not run again here, so the rest of its gap is not accounted for.

The trim range was sized from 1.63 mV, which the breakdown confirms, so the 10 mV range is still about six sigma.
