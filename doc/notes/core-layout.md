# Core layout

The core is drawn by layout/osalume_core.py, a klayout.db script that writes build/gds/osalume_core.gds with `make gds`. It reads the device sizes from the schematic netlists under analog/, so that a size changes in one place, and places them in the order of its floorplan lists.

Every NMOS sits in one row at the bottom and every PMOS in a row of n-well islands at the top, with a channel of met3 tracks between them, one track a net. Each device terminal drops straight to its track, in met2 from the NMOS row and in met4 from the PMOS row, so the two kinds of drop never meet. Devices are split into fingers of at most 6 um, which keeps every diffusion within reach of its tap. The MIM arrays stand to the right in columns of two units, over clear substrate, and reach the lowest tracks of the channel through met4 straps beside them.

Matching follows the architecture plan. The input pair is drawn as four units a side in the order ABBA ABBA with a dummy at each end, inside a p-tap guard ring with the rest of stage 1's NMOS. The folding sources (ABBA) and the cascode mirror (ABBA) are interdigitated. Each stack device sits beside its output twin, and stage 2's load beside stage 3's driver. Each floating PMOS has its own n-well tied to gp, and the PMOS stack device that twins them has its own well on its source. Only vss taps the substrate.

## Extraction against the estimates

The table compares the wiring capacitance that Magic extracts (capacitance only) with the wire loads that the schematic carried before the core was drawn. The capacitance between the two plates of a MIM array is listed apart, because it adds about 5% to Cm and Ca rather than loading a node. Figures are from `python3 scripts/net_caps.py` on the extraction written by `signoff extract signoff/osalume_core.toml osalume_core` at the commit that adds this table.

| Net | Estimate (fF) | Extracted wiring (fF) | of which to the rails (fF) | Between MIM plates (fF) |
|---|---|---|---|---|
| v1 | 25 | 64.0 | 38.0 | 345 |
| d | 25 | 48.7 | 16.7 | 0 |
| v2 | 15 | 44.3 | 25.3 | 0 |
| gp | 30 | 173.6 | 69.8 | 475 |
| gn | 20 | 90.1 | 24.2 | 0 |
| x3_m | 40 | 91.3 | 59.8 | 246 |
| x3_m2 | 40 | 102.9 | 68.4 | 229 |
| out | 30 | 155.4 | 75.2 | 345 |
| r_en | 10 | 91.3 | 27.5 | 0 |
| r_enb | 10 | 113.1 | 35.7 | 0 |
| vfp | 5 | 70.1 | 21.6 | 0 |
| vfn | 5 | 76.5 | 36.3 | 0 |

The wiring is two to five times the estimate on most nets, because every track runs the whole span between its farthest pins. On the first extraction, the phase margin at ss_cold_lowrc fell from 67.7 deg (schematic, no wire loads) to 55.4 deg (500 pF range), and under 30 mismatch samples to 47.9 deg. Adding the extracted capacitances to the schematic alone gave 61.4 deg, and the extracted devices without their wiring gave 62.7 deg, so the wiring and the drawn devices each cost about 6 deg. Of the wiring, the loads on gp, on the 1 nF range's middle node m2 (which hangs on gp through the idle second Ca), on d and on gn mattered most.

Cm was raised from 5.8 pF to 7.2 pF (four 30 um units instead of 27 um), which brought the extracted phase margin at that corner back to 67.4 deg and its least mismatch sample to 60.5 deg, at the cost of bandwidth (1.16 MHz at ss_hot against the 1 MHz limit). Moving stage 3 and Ra next to the MIM arrays cut v2's and the middle nodes' wiring by 9 to 25%. The table above is for the final circuit, after the noise work and FF1's current limit had added devices to the rows.

## Area

The core measures 516.7 um by 84.3 um, 43,555 um² (figure osalume_core.area_um2 of `signoff run signoff/osalume_core.toml`). The MIM arrays take about 8,600 um² of it. The floorplan is long and low because every device stands in one of two rows. Folding the rows would shorten the tracks and their capacitance, but it has not been tried.

![Core layout](../osalume_core_layout.png)
