# Compact floorplan and the gain margin of the drawn core

## The fault

The first drawn core stood in one NMOS row and one PMOS row, 1239.6 um by 89.9 um, with one met3 track a net running the whole span between its farthest pins. On that extraction the open loop had a lightly damped pair at 4 to 6 MHz: the 500 pF range's gain margin was 7.6 dB at ff_cold, where the schematic has 12.9 dB, and every step ended in a ring near 4 MHz that settle_down_reversal read as 4.2 mV at ff_cold (doc/notes/class-ab-ringing.md). Halving the wiring capacitance on copies of the extracted netlists had met both, so the cause was the drawing's wiring, spread over gp, the middle nodes of Ra, d, gn and v2 rather than on one net.

## The floorplan

layout/osalume_core.py now draws four groups stacked from the bottom: the comparator; stage 1 with the DAC's upper units and the calibration switches; the signal path (stages 2 and 3, FF1, FF2, the output stage and its class-AB control, Ra); and the DAC's reference, lower units and steering. Each group has a row of NMOS under its own met3 channel and a row of PMOS over it, so that most nets stay inside one group on a short track. A spine of met2 lines at the right of the groups carries the nets that join groups, with vss and vdd between the DAC's and stage 1's nets on one side and out, v1, d, gp, gn and Ra's middle nodes on the other. The MIM arrays stand right of the spine over clear substrate: Cm on its own channel at the bottom, then the 1 nF range's Ca under and the 500 pF range's Ca over one shared channel that is level with the signal group's highest tracks, so that gp, gn and Ra's middle nodes run straight from the devices to the plates. The matching of the one-row drawing is kept: the input pair common-centroid with dummies inside its p-tap ring, the folding sources and the cascode mirror interdigitated, the DAC's units interdigitated, and each stack device beside its output twin.

The core measures 310.6 um by 187.6 um, 58,280 um², against the goal of 60,000 um², with an outline of 1.66 to 1 (`signoff run signoff/osalume_core.toml` on the layout of commit 0d8bbe1, figures osalume_core.area_um2 and outline_ratio). DRC in both decks and LVS are clean.

## Wiring, one row against the floorplan

`python3 scripts/net_caps.py --compare BEFORE AFTER` on two capacitance-only extractions: the one-row drawing, extracted by `signoff extract signoff/osalume_core.toml` in a checkout of commit 47073c5, and the floorplan, extracted by `signoff run signoff/osalume_core.toml` on the layout of commit 0d8bbe1. Wiring is every extracted capacitance on the net except that between the two plates of a MIM array; x3_m and x3_mn are Ra's middle nodes in the 500 pF range, x3_m2 and x3_mn2 the 1 nF range's, and xk_in1 is the comparator's sensed node behind its series capacitor.

| Net | One row: wiring (fF) | to the rails | Floorplan: wiring (fF) | to the rails | Change |
|---|---|---|---|---|---|
| v1 | 65.5 | 41.0 | 80.9 | 33.3 | +24% |
| v2 | 40.3 | 19.6 | 23.3 | 6.9 | -42% |
| d | 88.8 | 38.8 | 48.8 | 21.4 | -45% |
| gp | 176.9 | 66.3 | 83.2 | 39.7 | -53% |
| gn | 112.4 | 30.7 | 95.1 | 34.1 | -15% |
| x3_m | 72.2 | 37.3 | 42.7 | 26.8 | -41% |
| x3_mn | 71.6 | 36.9 | 37.6 | 30.8 | -47% |
| x3_m2 | 89.8 | 37.2 | 36.4 | 27.0 | -59% |
| x3_mn2 | 81.5 | 46.1 | 39.1 | 29.0 | -52% |
| fold1 | 65.9 | 17.0 | 42.6 | 10.4 | -35% |
| fold2 | 63.9 | 16.8 | 41.5 | 12.3 | -35% |
| out | 285.9 | 141.4 | 215.2 | 101.6 | -25% |
| xk_in1 | 84.7 | 25.4 | 78.4 | 19.4 | -7% |

v1 grew, because it now runs up the spine from stage 1's group to Cm at the bottom of the MIM column and to FF2 in the signal group; the earlier what-ifs found the gain margin insensitive to it.

## Attempts

The gain margin below is the 500 pF range's at ff_cold, the least corner throughout, from the loop bench on the extracted core (`signoff sim signoff/osalume.toml loop --corner ff_cold`, runs made while drawing, each on the layout and circuit of that step).

| Step | Gain margin (dB) |
|---|---|
| One-row drawing, stage 3 at 17 uA | 7.63 |
| First floorplan: four groups, spine, MIM arrays each on their own channel | 8.87 |
| Both Ca arrays on one channel | 9.12 |
| That channel level with the signal group's tracks, gp, gn and Ra's nodes straight to the plates | 9.31 |
| Signal row reordered: stacks beside MP and MN, FF1 beside the floating NMOS | 9.39 |
| FF1's fixed sink 1.5 times and the class-AB stacks 1.22 times as wide (stage 3 near 22 uA) | 10.29 |
| Stage 2's load and stage 3's drivers twice as wide | 10.61 |
| Input group reordered, the rest as before | 10.50 |
| Ca's channel at the top of the signal channel, gp and gn tracks apart | 10.83 |
| FF1's sink 1.69 times (22 uA, stage 3 near 26 uA), stacks 1.3 times as wide | 11.35 |

The layout alone took the gain margin from 7.6 dB to 9.4 dB; the rest came from a faster inner loop. A stage 3 at 26 uA moves the gates' pole up, and a stage 2 load of twice the width lowers stage 2's gain to near 2, which damps the loop inside Cm. The stacks were widened with FF1's sink because that sink sets the floating pair's current: with the sink raised 1.5 times alone, MN's quiescent current fell to 29 uA at ss_cold, and with the stacks 1.5 times as wide, vfp's headroom fell to 0.139 V against the plan's 0.15 V. Halving each net's wiring in turn on copies of the final extraction moved the gain margin at ff_cold by +0.61 dB (gp), +0.38 dB (Ra's middle nodes m and mn), +0.35 dB (m2 and mn2), +0.34 dB (d), +0.33 dB (the folding nodes), +0.33 dB (gn) and +0.27 dB (v2).

Runs that were not kept:

| Change | Effect on the gain margin at ff_cold |
|---|---|
| Decoupling capacitors on nb, pb, nc, pc, vra, vfp and vfn | within 0.05 dB |
| Ca's units moved onto gp's side of the block | 7.8 dB, worse |
| FF1's signal device 1.5 times as wide | -0.07 dB |
| Cm 10% larger | +0.5 dB, but the bandwidth at ss_hot fell by 10% |

## Sign-off figures

`signoff run signoff/osalume.toml` on the circuit, layout, model and benches of commit 0d8bbe1 (extracted core, bias as schematic) gave these gain margins, and settle_down_reversal read 0 mV at every corner:

| Corner | Gain margin, 500 pF (dB) | Gain margin, 1 nF (dB) |
|---|---|---|
| tt | 12.30 | 15.48 |
| ss_cold | 13.78 | 16.82 |
| ss_hot | 13.27 | 16.36 |
| ff_cold | 11.23 | 14.52 |
| ff_hot | 12.71 | 15.63 |
| ss_cold_lowrc | 12.03 | 15.33 |
| ff_hot_lowv | 13.06 | 15.96 |
| ff_cold_highrc | 12.71 | 15.87 |

Over 30 mismatch samples the least was 10.83 dB at ff_cold and 11.52 dB at ss_cold_lowrc in the 500 pF range, 14.05 dB and 14.81 dB in the 1 nF range. The phase margin's least is 73.1 deg (ff_hot_lowv, 500 pF) and 70.6 deg over the samples there, the bandwidth's least 1.10 MHz (ss_hot, 500 pF), and model_settling is at most 7.5%. The faster stage 3 and FF1's larger sink cost 35 uA of active current (226 uA at tt in the 1 nF range against 191 uA). The range pin's excursion while active grew with the range fingers of stage 3 and FF1's sink, to 45 mV at ss_cold against 17 mV, and is back within 0.32 mV 10 us later (range_change_active).

## A MIM plate on a rail

The planted fault that puts Ca's bottom plates on vss made a layout that failed LVS: the MIM block's channel listed vss, which the plates of both columns then shared, at the level of its first place, and the strap of a lower column's bottom plate reached past that of the column over it at the same x, shorting mn2 to vss. A net on more than one plate now takes the level of its last place, and the script refuses an order in which the straps of two bottom plates at one x would overlap. With the fault the core is DRC and LVS clean, and pm_500p misses as it should.
