# Core layout

The core is drawn by layout/osalume_core.py, a klayout.db script that writes build/gds/osalume_core.gds with `make gds`. It reads the device sizes from the schematic netlists under analog/, so that a size changes in one place, and places them in the order of its floorplan lists.

The core is a floorplan of four groups stacked from the bottom (the comparator, stage 1 with the DAC's upper units, the signal path, and the DAC's reference and lower units), each with a row of NMOS under its own channel of met3 tracks and a row of PMOS in n-well islands over it, with a spine of met2 lines at the right for the nets between groups and the MIM arrays beyond it. doc/notes/compact-floorplan.md gives the floorplan and why it replaced the first drawing, which stood in one NMOS row and one PMOS row 1239.6 um long. Each device terminal drops straight to its track, in met2 from the row under the channel and in met4 from the row over it, so the two kinds of drop never meet. Devices are split into fingers of at most 6 um, which keeps every diffusion within reach of its tap, and a source on the body net of its island is joined to the tap strip beside it rather than to a track.

Within a group the tracks are stacked in sets: the MIM nets lowest, then the logic nets (the code, decide, azero, cmp and the comparator's internal logic) with a free track on each side, then d and gn each alone between free levels, then the rest, and on top, nearest the PMOS row, the folding nodes, the DAC's buses and its steered nets, whose drops then stay short. The comparator's floating inputs keep their drops 2.4 um apart.

Matching follows the architecture plan. The input pair is drawn as four units a side in the order ABBA ABBA with a dummy at each end, inside a p-tap guard ring with the rest of stage 1's NMOS. The folding sources (ABBA) and the cascode mirror (ABBA) are interdigitated, and so are the DAC's upper units between their two diode units and its lower units between their eight. Each stack device sits beside its output twin, and stage 2's load beside stage 3's driver. Each floating PMOS has its own n-well tied to gp, and the PMOS stack device that twins them has its own well on its source. Only vss taps the substrate.

## Extraction against the estimates, one-row drawing

This section is the record of the first drawing, in one NMOS row and one PMOS row; doc/notes/compact-floorplan.md sets the floorplan's wiring beside it. The table compares the wiring capacitance that Magic extracts (capacitance only) with the wire loads that the schematic carried before the core was drawn. The capacitance between the two plates of a MIM array is listed apart, because it adds about 5% to Cm and Ca rather than loading a node. Figures are from `python3 scripts/net_caps.py build/signoff/osalume_core/netlists/osalume_core.spice` on the extraction written by `signoff run signoff/osalume_core.toml` at the commit that adds the trim, with the offset trim drawn. The last four nets came with the trim and had no estimate: the folding nodes, the fb device's gate behind the calibration switches, and the comparator's input behind its 1 pF series capacitor from out, the sensed node.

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

The core measures 310.6 um by 187.6 um, 58,280 um² (figure osalume_core.area_um2 of `signoff run signoff/osalume_core.toml` on the layout of commit 0d8bbe1), with an outline of 1.66 to 1. The one-row drawing measured 1239.6 um by 89.9 um (111,440 um²), and the core before the trim 516.7 um by 84.3 um (43,555 um²).

![Core layout](../osalume_core_layout.png)
