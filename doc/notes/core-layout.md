# Core layout

The core is drawn by layout/osalume_core.py, a klayout.db script that writes build/gds/osalume_core.gds with `make gds`. It reads the device sizes from the schematic netlists under analog/, so that a size changes in one place, and places them in the order of its floorplan lists.

Every NMOS sits in one row at the bottom and every PMOS in a row of n-well islands at the top, with a channel of met3 tracks between them, one track a net. Each device terminal drops straight to its track, in met2 from the NMOS row and in met4 from the PMOS row, so the two kinds of drop never meet. Devices are split into fingers of at most 6 um, which keeps every diffusion within reach of its tap. The MIM arrays stand to the right in columns of two units, over clear substrate, and reach the lowest tracks of the channel through met4 straps beside them.

The offset trim adds three blocks. The comparator stands at the left end of the core, with its three MIM capacitors beside it, so that its tracks share the lowest levels with the buffer's MIM nets where their spans allow and never run beside the amplifier's. The trim DAC follows, its reference mirrors in the NMOS row and its PMOS units in the n-well row, the upper bits' units interdigitated between their two diode units and the lower bits' between their eight, each group followed by its steering switches. The calibration switches sit next to the input pair, and the DAC's two output cascodes next to the folding sources. The tracks are stacked in groups: the MIM nets lowest, then the logic nets (the code, decide, azero, cmp and the comparator's internal logic) with a free track on each side, then d on a track of its own, then the rest, and on top, nearest the PMOS row, the folding nodes, the DAC's buses and its steered nets, whose drops then stay short.

Matching follows the architecture plan. The input pair is drawn as four units a side in the order ABBA ABBA with a dummy at each end, inside a p-tap guard ring with the rest of stage 1's NMOS. The folding sources (ABBA) and the cascode mirror (ABBA) are interdigitated. Each stack device sits beside its output twin, and stage 2's load beside stage 3's driver. Each floating PMOS has its own n-well tied to gp, and the PMOS stack device that twins them has its own well on its source. Only vss taps the substrate.

## Extraction against the estimates

The table compares the wiring capacitance that Magic extracts (capacitance only) with the wire loads that the schematic carried before the core was drawn. The capacitance between the two plates of a MIM array is listed apart, because it adds about 5% to Cm and Ca rather than loading a node. Figures are from `python3 scripts/net_caps.py build/signoff/osalume_core/netlists/osalume_core.spice` on the extraction written by `signoff run signoff/osalume_core.toml` at the commit that adds the trim, with the offset trim drawn. The last four nets came with the trim and had no estimate: the folding nodes, the fb device's gate behind the calibration switches, and the comparator's input behind its 1 pF series capacitor from out, the sensed node.

| Net | Estimate (fF) | Extracted wiring (fF) | of which to the rails (fF) | Between MIM plates (fF) |
|---|---|---|---|---|
| v1 | 25 | 65.5 | 41.0 | 349 |
| d | 25 | 88.8 | 38.8 | 0 |
| v2 | 15 | 40.3 | 19.6 | 0 |
| gp | 30 | 176.9 | 66.3 | 244 |
| gn | 20 | 112.4 | 30.7 | 245 |
| x3_m | 40 | 72.2 | 37.3 | 130 |
| x3_m2 | 40 | 89.8 | 37.2 | 113 |
| out | 30 | 285.9 | 141.4 | 349 |
| r_en | 10 | 99.6 | 26.9 | 0 |
| r_enb | 10 | 121.1 | 37.7 | 0 |
| vfp | 5 | 77.5 | 17.2 | 0 |
| vfn | 5 | 94.5 | 35.0 | 0 |
| fold1 | – | 65.9 | 17.0 | 0 |
| fold2 | – | 63.9 | 16.8 | 0 |
| fbg | – | 79.1 | 16.8 | 0 |
| xk_in1 | – | 84.7 | 25.4 | 0 |

The wiring is two to five times the estimate on most nets, because every track runs the whole span between its farthest pins. On the first extraction, the phase margin at ss_cold_lowrc fell from 67.7 deg (schematic, no wire loads) to 55.4 deg (500 pF range), and under 30 mismatch samples to 47.9 deg. Adding the extracted capacitances to the schematic alone gave 61.4 deg, and the extracted devices without their wiring gave 62.7 deg, so the wiring and the drawn devices each cost about 6 deg. Of the wiring, the loads on gp, on the 1 nF range's middle node m2 (which hangs on gp through the idle second Ca), on d and on gn mattered most.

Cm was raised from 5.8 pF to 7.2 pF (four 30 um units instead of 27 um), which brought the extracted phase margin at that corner back to 67.4 deg and its least mismatch sample to 60.5 deg, at the cost of bandwidth (1.16 MHz at ss_hot against the 1 MHz limit). Moving stage 3 and Ra next to the MIM arrays cut v2's and the middle nodes' wiring by 9 to 25%. The table above is for the final circuit, after the noise work and FF1's current limit had added devices to the rows.

## Area

The core measures 1239.6 um by 89.9 um, 111,440 um² (figure osalume_core.area_um2 of `signoff run signoff/osalume_core.toml` at the commit that adds the trim), against 516.7 um by 84.3 um (43,555 um²) before it. The trim DAC's PMOS units, switches and reference devices take about 465 um of the row length and the comparator with its capacitors about 210 um. Because the NMOS row has to put stage 1 under the folding sources, it leaves a long gap under the DAC. Folding the rows would shorten the tracks and their capacitance, but it has not been tried.

![Core layout](../osalume_core_layout.png)
