Design review
=============

The plan was reviewed before any circuit was drawn, by readers who had only the specification and the plan. A second reading of the plan later added two cases (S1 and S2). A second review of the landed schematic, before the core was drawn, added E1 to E5, the drawing added E6, and the buffer model added E7. A third review, of the plan's offset trim, added T1 to T5, and building the trim on transistors and drawing it added T6 to T12. A fourth review, of the drawn trim, added V1 to V13. V1 to V3 and V13's layout part are answered by the compact floorplan, which added C1 to C3, and V4 and V6 to V11 by the trim's next step, with V8's step budget and V11's carries still open; V5 and V12 come with the trim logic. A reading of the datasheet against the calibration bench added D1. Each case below is covered by a row or run of the sign-off configuration, signoff/osalume.toml, unless it says otherwise. Figures for R1 to S2 are from the schematic at the eight corners of that configuration, as first landed. Figures for E1 to E7, T1 to T12, V1 to V13 and C1 to C3 are from the extracted core with the bias as schematic, in the run of ``signoff run signoff/osalume.toml`` at the commit that adds them, unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - A high-gain stage 2 and stage 3 give the loop inside Cm a right-half-plane pole pair, while the loop bench still shows one clean crossing.
     - blocker
     - Stage 2 has a diode load and runs at about 5 uA, so A2 times A3 above the RaCa frequency is set by stage 2's gm, the mirror ratio and Ra. The macromodel in model/ fails on a right-half-plane pole at the chosen point.
     - Rows stable_500p and stable_1n at every corner (worst 2e-5 mV). ``make sizing`` prints the open-loop poles. With operating-point values entered by hand, the macromodel gives an inner-pole damping of 0.69 at tt and 0.90 at ff_hot; the cold corners have not been fitted.
   * - R2
     - An inner-loop oscillation of about 5 mV hides inside the 5 mV band of the settling and buffer benches.
     - major
     - ripple_mv, the output's peak-to-peak over the last 1 us of each settled level, in the settle and wake benches.
     - Rows stable_500p and stable_1n.
   * - R3
     - pfet_01v8's threshold leaves no room for the Monticelli control at ss_cold, 1.62 V.
     - blocker
     - MP, the floating PMOS and its stack are pfet_01v8_lvt, each floating device in its own n-well.
     - Bench oppoint, rows out_headroom_p (worst 0.22 V), out_headroom_n (0.25 V), out_gate_gap (0.28 V), out_quiescent_p and out_quiescent_n, all at ss_cold.
   * - R4
     - Too small a Cm puts the non-dominant poles too close to the crossover at ff_cold.
     - blocker
     - Cm is 5.8 pF (7.2 pF since E1) and the time constants at v2 and gp are kept short, with Ra near 50 kOhm.
     - Rows ugb_500p and ugb_1n (worst 1.45 MHz, ss_hot) and pm_500p and pm_1n (worst 59.0 deg at ff, 1.62 V, 85 C).
   * - R5
     - Ra's channel at gp's level needs a gate beyond a rail at one corner or another.
     - major
     - Ca runs from gp to a middle node and Ra from there to vdd, with its gate from a vdd-referred replica.
     - Bench oppoint, row ra_value (44.7 kOhm to 68.3 kOhm over the corners).
   * - R6
     - A transmission gate on a signal gate has a dead band at ss_cold, so range fingers join through megohms.
     - major
     - Range fingers are switched at their sources. The floating pair's fingers and the second Ra are gate-switched, with full lvt transmission gates, because vfp and vfn move from near a rail at ss_cold to mid-supply at ff_hot.
     - Loop bench with range_1n = 1 at ss_cold (76.3 deg) and ff_hot (63.9 deg); buffer bench in both ranges.
   * - R7
     - In power-down the floating pair has the whole supply across it and conducts.
     - major
     - Its gates and stacks are clamped off, and the floating PMOS is 1 um long against drain leakage.
     - Row pd_current at 85 C in both ranges (worst 0.19 uA).
   * - R8
     - An lvt MP standing off 1.98 V at ff, 85 C leaks more than the power-down budget.
     - major
     - A standard-threshold switch under MP, MN and FF2 opens in power-down. Logic pull-ups are standard-threshold too.
     - Rows pd_current and pd_output at 85 C (worst 0.19 uA and 0.06 uA).
   * - R9
     - The buffer bench judged the first level too soon after wake-up, against a stricter limit than the wake row.
     - major
     - The line starts at 0 V, the first level lasts 30 us, and the error is taken over the last 1 us of each level.
     - Rows function_tt and function (worst 0.03 mV).
   * - R10
     - Gain read against the AC source through the inductor and 1 F break reads falsely high near its resonance.
     - minor
     - gain_db is v(out)/v(fb). The reading against the source is compared at 0.1 Hz, where the break is transparent. At 1 mHz, with over 100 dB of gain, the two differ by tens of dB, so a comparison there cannot agree.
     - Row loop_break at tt (0.05 dB).
   * - R11
     - The models configuration runs no DRC or LVS, so a drawn core would never be checked.
     - minor
     - The core has signoff/osalume_core.toml of kind analog, for DRC, LVS, extraction and its locked row.
     - ``signoff run signoff/osalume_core.toml`` and the layout fault floating_pmos_in_vdd_well, which LVS catches.
   * - R12
     - A large swing of gp pulls Ra's middle node far below vdd, where Ra saturates. The inner loop then oscillates, and the oscillation holds m low (found in simulation at ff_cold after wake-up, 198 mV of error).
     - major
     - A diode-connected lvt PMOS clamps each middle node to a threshold below vdd.
     - Rows function and wake_1n, which start from 0 V in both ranges at every corner (worst 0.03 mV and 0.98 us).
   * - S1
     - The core's own configuration holds only ugb_500p, so extracted wiring could lower the phase margin or destabilise the inner loop unseen.
     - major
     - None needed in the core's configuration. Once the core has its layout key in signoff/osalume.toml, every row there is simulated on the extracted core with the bias as schematic, so the core's own configuration carries its one locked row.
     - Every row of signoff/osalume.toml on the extracted core.
   * - S2
     - Slow transistors with low MIM capacitance in the cold raise gm1/Cm without moving the slow poles, which could cut the phase margin below 55 deg.
     - major
     - The configuration adds the corner ss_cold_lowrc (ss, 1.62 V, -20 C, low passives), and two further crossings, so every row runs there. On the schematic the case did not hold, but on the first extraction this corner became the worst (see E1).
     - Loop at ss_cold_lowrc gave 68.3 deg (500 pF) and 68.0 deg (1 nF) on the schematic, and gives 68.7 deg and 72.0 deg on the extracted core.
   * - E1
     - Extraction loads gp through Ca above the RaCa frequency, and the schematic kept only about 2 deg of phase margin with the estimated loads at ff, 1.62 V, 85 C.
     - blocker
     - The estimates went into the schematic's wire loads, and the widened class-AB stacks (E2) raised the margin there to 69.4 deg. The first extraction still cost 12 deg at ss_cold_lowrc (devices and wiring about 6 deg each), so Cm grew from 5.8 pF to 7.2 pF. Nothing is routed under the MIM arrays.
     - pm_500p and pm_1n on the extracted core at every corner (worst 68.7 deg and 72.0 deg, ss_cold_lowrc). The per-net table of extracted capacitance against the estimates is in the core layout note.
   * - E2
     - The class-AB quiescent current rests on small lvt stacks, so mismatch could take MN under its 30 uA floor, and the oppoint rows read device probes that the extraction renumbers.
     - major
     - The stacks carry 8 uA at the same density in devices four to five times wider, and the floating PMOS grew to 12 um. The currents are read from replicas of the source switches, and Ra from a replica, given their twins' voltages from the core's nets.
     - out_quiescent_p_mismatch and out_quiescent_n_mismatch, 30 samples at tt, ss_cold, ss_cold_lowrc and ff, 1.62 V, 85 C (least 33.7 uA in MN, ss_cold); pm_500p_mismatch and pm_1n_mismatch, 30 samples at ff, 1.62 V, 85 C and ss_cold_lowrc (least 62.4 deg and 66.9 deg).
   * - E3
     - The stage 2 load and stage 3 driver, lvt and small, are the worst-matched pair and move gm2 and the v2 pole under mismatch.
     - major
     - Standard-threshold devices were tried and rejected, because the falling settle step at ff_cold then fell into a large-signal limit cycle (note on standard-threshold stages 2 and 3). The lvt mirror stays, and its mismatch is covered by the phase-margin rows under mismatch.
     - pm_500p_mismatch and pm_1n_mismatch, as for E2.
   * - E4
     - Noise work on stage 1 could load d and spend the margin that extraction leaves.
     - major
     - A per-device breakdown (``make noise-breakdown``) found the lower mirror pair's flicker noise at 74%. Of three recorded attempts, the second (a long, narrow mirror in triode, with FF1's signal device shrunk) lowered the noise and halved the gate area on d (note on noise).
     - noise_10k at every corner (52.0 nV/rtHz at ss_hot, stretch row met) beside pm_500p and pm_1n.
   * - E5
     - Offset was run at one corner, and the weak-inversion pair reads higher hot.
     - minor
     - ``make offset-record`` runs 100 samples at tt, ss_hot and ff, 1.62 V, 85 C outside CI (note on offset). Standard-threshold folding sources were not adopted, because they raised the noise.
     - offset_sigma at tt, 30 samples (locked); the 100-sample record.
   * - E6
     - After a falling step, d swings up and FF1 sinks several times its current, pulling both output gates down until MP and MN conduct milliamps together and the output stays latched (found on the extracted core in one of 30 samples at ff_cold).
     - major
     - A current limit of six nb units under FF1's signal device and its range finger (note on the FF1 current limit).
     - stable_500p_mismatch, 30 samples at ff_cold and ff, 1.62 V, 85 C.
   * - E7
     - During the falling settle step at tt, d drops far enough to cut FF1 off while stage 1 slews, and gp and gn ring at about 5 MHz until d returns (found by comparing the model's step with the transistors').
     - minor
     - The floating NMOS turns off while the output sinks, which leaves gn without damping. Ra and Ca are now split between gp and gn, and a keeper on d holds FF1 on while stage 1 slews, so that FF1 no longer steps back on into gn (note on class-AB ringing). On the schematic the falling step no longer turns back (worst 0.33 mV, ff_cold). On the extracted core the staircase is gone, but the step still ends in an undershoot that rings back near 4 MHz, by up to 4.2 mV (ff_cold). A third attempt, FF1's signal device halved, met the row at every corner but broke model_settling at three corners and was not kept. Halving the drawn wiring on copies of the extracted netlists met the row at every corner, with 9.97 dB (ff_cold) to 12.6 dB of gain margin, so the row stays pending until the core is redrawn as a compact floorplan.
     - settle_down_reversal (reversal_mv of the settle bench), settle_up, settle_down, stable_500p and stable_500p_mismatch; model_settling compares the two steps at every corner.
   * - T1
     - The first plan sized the trim step from a weak-inversion gm1 of 86 uS, while the core's own gm1 is 55 uS to 69 uS, so its 14 nA step would be 0.21 mV to 0.26 mV and a search on the sign would leave a third of parts above 0.15 mV.
     - blocker
     - Eight bits sized from the measured gm1, an LSB of about 3.1 nA, and a search that rounds between the two nearest codes (note on the trim DAC). The mean step is 0.087 mV (ss_cold) to 0.112 mV (ff_hot), because the step follows absolute temperature. The plan's 0.1 mV budget is missed at three hot corners, and three narrower references show that it cannot be met together with the 10 mV range, so trim_lsb stays pending.
     - trim_range (least 11.1 mV, ss_cold), trim_step (worst 0.092 mV, ff_hot), trim_step_positive and trim_lsb at every corner; trimmed_offset under 30 samples at tt, ss_hot and ff_cold; ``make trim-sweep`` at tt, ff_cold and ss_hot (doc/trim-sweep.md).
   * - T2
     - Sensing v1 gives 10 uV in a window, sensing gp with only MP and MN opened is pulled to an end code by FF2, and sensing out through 5 fF loses the decision to the switch charge.
     - major
     - out is sensed with the output stage on, through a 1 pF series capacitor, by three auto-zeroed inverters (note on the comparator). Nothing but that capacitor loads out, and the comparator's wiring adds at most 0.4 fF to any amplifier node.
     - cal_decisions at every corner, with the codes that bracket zero and the nearest codes leaving half a step of each sign; cmp_load; pd_current and pd_output with the comparator in place.
   * - T3
     - The DAC's standing current, sourced into both folding nodes, lifts d by 70 mV to 86 mV and lowers the class-AB current by about 10%.
     - major
     - Each folding source is weaker by half the DAC's total (0.4 uA at tt), so that at code 128 the branches, d, FF1 and the output stage sit where they were signed off.
     - The oppoint rows, out_quiescent_p_mismatch and out_quiescent_n_mismatch at code 128.
   * - T4
     - Fixed cycle counts cannot hold the settle and window times over a 0.5 MHz to 2 MHz clock.
     - minor
     - The clock must stay within ±20% of 1 MHz during a calibration. This comes with the trim logic, which is the next step.
     - cal_function, on signoff/pending until the logic exists.
   * - T5
     - With out sensed and the output on, the first decisions of a part with a large offset ramp the line by hundreds of millivolts, and into the rail at ss_cold, 1.62 V, with inp at 1.3 V.
     - minor
     - Windows of 3 us; the line's largest excursion is 256 mV to 318 mV at ss_cold with inp at 1.3 V, and the loop recovers within the 3 us of settling.
     - cal_decisions_high at ss_cold and ss_cold_lowrc, end codes included.
   * - T6
     - The steered nets of the DAC hang on the folding nodes through on switches of a few kilohms, which hide nothing at the loop's frequencies, so at code 128 the DAC added about 180 fF to fold1 and 390 fF to fold2, and the extracted phase margin fell by 8 deg.
     - major
     - Four layout attempts were not enough. Each bus now reaches its folding node through a cascode on stage 1's cascode bias (note on the trim DAC), and the folding nodes carry about their old wiring.
     - fold1_load and fold2_load (at most 50 fF above the core before the DAC), pm_500p, pm_1n and their mismatch rows.
   * - T7
     - The layout split the DAC's 8 um reference mirror into two 4 um fingers, which fall in another model bin, and the extracted range at ss_cold fell to 9.6 mV while the schematic gave 10.5 mV.
     - major
     - The reference mirror is drawn as one finger.
     - trim_range at every corner on the extracted core.
   * - T8
     - Wiring next to the comparator's floating nodes kicked them when azero fell (zero_b beside in1, then beside out1), by 1 mV to 1.8 mV, the size of the drift that half a step gives in a window.
     - major
     - Zero switches with their drain on the inverter output, drops of the comparator's devices 2.4 um apart (note on the comparator).
     - cal_decisions and cal_decisions_high.
   * - T9
     - The calibration switches' charge on the fb gate steps the output by about 1 mV as the loop opens, and decide beside the bias line nb kicked the output by 3 mV.
     - major
     - azero falls 0.25 us after decide rises, so that the comparator's zero takes in the step; logic nets have tracks of their own, apart from the analog ones. The trim logic must keep that order.
     - cal_decisions and cal_decisions_high.
   * - T10
     - Drawn beside the amplifier's MIM tracks, the comparator put 6.3 fF on gp and on the 1 nF range's middle node, over the plan's 5 fF, and made the channel taller.
     - minor
     - The comparator stands at the left end of the core with its capacitors beside it, the trim DAC between it and stage 1.
     - cmp_load.
   * - T11
     - At the end codes more of the DAC's current goes to one folding node, and with it the correlated noise of its reference chain, so the input noise at 10 kHz rises from 52 nV/rtHz at code 128 to 74 nV/rtHz at ss_hot.
     - minor
     - No fix. Within 40 codes of mid-scale, more than two sigma of the untrimmed offset, the noise stays under 55 nV/rtHz (a hand run recorded in the note on the trim DAC). noise_10k is taken at code 128.
     - noise_10k at code 128; the hand run is not part of the sign-off configuration.
   * - T12
     - In a sign-off run with FF1's signal device halved, a change that was not kept, settle_down_reversal was met at every corner on the extracted core, but the falling step then settled at its first entry into the 1% band, 0.17 us to 0.21 us before the model's step, and model_settling missed at ff_cold, ff_hot and ss_cold_lowrc (17.5% at ff_hot). The model's agreement on that step at the fast corners had rested on the transistors' ring.
     - minor
     - No fix yet, and the change was not kept (notes on class-AB ringing and on the model). The model is linearised with the class-AB stage at rest and lags the transistors by about 0.1 us at the fast corners in both directions. A better damped inner loop, which halving the drawn wiring gave on copies of the extracted netlists, or a model that follows the output stage during slewing, must come with any circuit that enters the band on its first approach.
     - model_settling at every corner; settle_down_reversal, met since the compact floorplan (V1).
   * - V1
     - The open loop of the one-row core had a lightly damped pair at 4 to 6 MHz: 7.6 dB of gain margin at ff_cold in the 500 pF range, 7.6 dB least over 30 samples at ss_cold_lowrc, and every step ending in a ring near 4 MHz that settle_down_reversal read as 4.2 mV at ff_cold.
     - major
     - The cause was the drawing's wiring, spread over gp, Ra's middle nodes, d, gn and v2 (halving it on copies of the extracted netlists met both rows). The core was redrawn as a compact floorplan (V2), which took the margin at ff_cold to 9.4 dB, and stage 3 now runs near 26 uA with stage 2's load twice as wide, which damps the inner loop; each step is recorded with its figure in the note on the compact floorplan. The gain margin is at least 11.2 dB (ff_cold, 500 pF) and 14.5 dB (1 nF), 10.8 dB least over the samples, and settle_down_reversal is 0 at every corner, with every phase-margin, bandwidth, settling and mismatch row still met.
     - gain_margin_500p, gain_margin_1n and their mismatch rows at ff_cold and ss_cold_lowrc (30 samples); settle_down_reversal; the sign-off run of commit 0d8bbe1.
   * - V2
     - The core was one NMOS row and one PMOS row with full-length tracks, 1239.6 um by 89.9 um (0.111 mm², 13.8 to 1).
     - major
     - A floorplan of four groups, each with short rows under and over its own channel, a spine for the nets between groups, and the MIM arrays beside it: 310.6 um by 187.6 um, 58,280 um², 1.66 to 1. The matching is kept as before. The note on the compact floorplan sets the wiring of v1, v2, d, gp, gn, Ra's middle nodes, the folding nodes, out and the comparator's sensed node beside the one-row drawing's (gp 176.9 fF to 83.2 fF, out 285.9 fF to 215.2 fF; v1 grew from 65.5 fF to 80.9 fF).
     - The goal osalume_core.area_um2 (at most 60,000 um²) and the row outline_ratio (benches/outline.py, at most 3) in signoff/osalume_core.toml, with DRC and LVS; ``python3 scripts/net_caps.py --compare`` for the table.
   * - V3
     - Waking from power-down, the output jumped from 0 V to 0.7 V in about 0.1 us and turned back by about 80 mV, and the supply current peaked at 5.3 mA to 10.0 mA for about 100 ns, because v1 was clamped to vss and MP charged the line at its full current.
     - major
     - v1 is clamped to vdd in power-down and stage 2's driver is switched at its source, so that after pd falls stage 3 holds MP off and stage 1 slews v1 down through Cm (note on the supply current while waking). The peak, averaged over 20 ns, is at most 1.72 mA (ff_cold, 1 nF) and the output climbs without turning back; wake_1n is at most 5.7 us.
     - wake_peak_current at every corner in both ranges; wake_1n; pd_current and pd_output.
   * - V13
     - The MIM arrays could stand over the DAC's gates, and Cm's bottom plates are on out, which moves 0.5 V a step; a few femtofarads onto the gates would move the unit currents (estimate).
     - major
     - Layout part: the buffer's MIM arrays stand right of the spine, apart from every device, and no diffusion, poly, li, met1, met2 or well lies within 0.5 um of any MIM unit's outline in the GDS, the comparator's included (a KLayout region check of the drawing of commit 0d8bbe1). The spine puts vss and vdd between the DAC's and stage 1's lines and those of out, v1, d, gp, gn and Ra's middle nodes. Read from the extraction of commit 0d8bbe1, the upper units' gate net dg has 0.24 fF in all to out, m, mn, m2 and mn2 (and 0.38 fF to v1), and the lower units' gate net dl none. The filter on the gates and the rows dac_gate_coupling and trim_hold come with the trim's next step.
     - The extraction of commit 0d8bbe1 read with ``scripts/net_caps.py``'s couplings; dac_gate_coupling and trim_hold are not built yet.
   * - C1
     - The planted fault that puts Ca's bottom plates on vss drew a layout that failed LVS, because the MIM block's channel shared vss between two columns at its first place and a bottom plate's strap from below reached past one from above, shorting mn2 to vss.
     - minor
     - A net on more than one plate takes the level of its last place, and the script refuses an order whose straps would overlap (note on the compact floorplan).
     - The fault ca_bottom_plate_on_vss (pm_500p); tests/test_layout.py's block_nets cases.
   * - C2
     - Under the planted stage 1 tail fault the model found an open-loop pole at +152 MHz at every corner and gave no figure, because the bias lines pb and pc, left free, coupled the folding nodes through a pole near 1 MHz and made their capacitances, read at 1 MHz, indefinite.
     - minor
     - pb and pc are nodes of the model of their own (note on the model). The model's figures moved by under 0.1% on the circuit as drawn, and the fault misses model_ugb_500p at seven corners.
     - The fault stage1_tail_two_units_model; model_ugb_500p and model_settling.
   * - C3
     - With stage 3's and FF1's range fingers larger, the output's excursion when the range pin changes while active grew from 17 mV to 45 mV (ss_cold).
     - minor
     - No fix: it is back within 0.32 mV 10 us later, and the datasheet advises changing range between frames. No row bounds the excursion itself.
     - range_change_active; the range bench's excursions in the datasheet.
   * - V4
     - A calibration may leave any code, but noise_10k is taken at code 128. At the end codes the DAC's reference chain reaches one folding node, and the input noise at 10 kHz is 74.4 nV/rtHz at ss_hot against 60 nV/rtHz.
     - major
     - Fixed in the third attempt. The upper units' gate ug is filtered from its diode net dg by a pseudo-resistor in a well on dg (a corner near 1 Hz), bypassed in power-down and for a timed release after pd falls; the lower half is not filtered, because it changed nothing on the schematic (54.2 nV/rtHz either way). The end codes now read 55.8 nV/rtHz at ss_hot. A first cut drew the core past the area goal, and a second left the offset after wake-up out, 0.128 mV at ss_cold with its wiring balanced. The third squares the lvt switch's release and sets each bypass switch's drop pitch against its dummy, and keeps the core at 59,635 um² (note on the trim DAC, gate filters). The planted fault gate_filter_bypass_phase drives the standard switch from the wrong phase and is caught by the row at 76.0 nV/rtHz.
     - noise_10k_end_codes at codes 0 and 255, every corner; noise_10k at code 128 (52.2 nV/rtHz); the fault gate_filter_bypass_phase.
   * - V6
     - trimmed_offset ran at tt, ss_hot and ff_cold, but the measured mean step is largest at ff_hot and smallest at ss_cold.
     - minor
     - trimmed_offset now runs at tt, ff_hot and ss_cold: at most 0.071 mV (ff_hot) over the 90 samples of the sign-off run of commit d461f8a.
     - trimmed_offset.
   * - V7
     - The offset sigma at tt fell from 1.63 mV (core before the trim) to 1.18 mV and 1.39 mV in review runs, with nothing to explain it.
     - minor
     - ``make offset-breakdown`` moves each device's threshold by its own sigma: the input pair (0.79 mV each) and the folding sources (0.78 mV and 0.76 mV) dominate, and the sum is 1.60 mV on the extracted core against 1.46 mV from the new 100-sample record at tt. The circuit's sigma did not fall; a 100-sample sigma has about 7% standard error, and each netlist draws its own samples (note on the offset).
     - ``make offset-breakdown`` and ``make offset-record``, recorded; offset_sigma (stretch, 1.45 mV over 30 samples).
   * - V8
     - The trim step follows absolute temperature, so a 0.1 mV step and a 10 mV range cannot both be met by scaling the DAC.
     - minor
     - Open after a fourth attempt: a reference that follows gm1 (a replica of the input device driven through a poly resistor) removed the temperature spread, but the step then follows the resistor, 1.60 to 1 over the corners against the 1.27 to 1 that both budgets leave. It was not kept (note on the trim DAC, the step budget).
     - trim_lsb, on the pending list with its four records (0.112 mV at ff_hot).
   * - V9
     - In power-down the DAC's gates go to vdd; behind a filter they would take milliseconds to return, and a calibration right after a wake would decide with the units off.
     - blocker
     - The filtered gate's bypass is closed in power-down, and after pd falls its lvt switch opens 10.1 us to 18.2 us and its standard switch 12.5 us to 19.8 us later (extracted, ff_hot_lowv to ss_cold), after the reference and dg have settled. 20 us after pd falls the offset at codes 0 and 255 is within 0.036 mV of its operating point at every corner in both ranges, and within 0.022 mV 20 us after each settle step. The logic is to wait 25 us after pd falls before its first decision (note on the trim DAC, the wait after power-down); that wait comes with the logic.
     - trim_wake and trim_hold; the cal_function case with cal on the first clock after pd falls comes with the logic.
   * - V10
     - A control pin from a 1.62 V logic supply while vdd is 1.98 V half-opens the short PMOS that it drives: 3.5 uA to 5.5 uA in power-down at ff_hot against 1 uA.
     - blocker
     - Every PMOS that a pin drives is 0.5 um long (the pd inverter, the range decode, the DAC's code inverters and pin-driven steering switches, the decide and azero gates), which passes 0.1 nA to 0.3 nA with its gate 0.36 V under vdd. With the pins from 1.62 V the power-down currents are at most 0.17 uA and 0.07 uA (note on control pins below vdd).
     - pd_current_logic_levels and pd_output_logic_levels at every corner, 85 C, vdd 1.98 V, code 127, range high; pd_current and pd_output with the pins at vdd.
   * - V11
     - The worst trim-search samples round between 127 and 128, whose step reaches 0.25 mV under mismatch, and trim_step checks the carries without mismatch only.
     - major
     - Open. Under mismatch the carries spread by about 0.2 mV, because the 4/4 um units in weak inversion mismatch by about 3.6% and a major carry swaps up to fifteen of them: -0.292 mV to 0.425 mV at ff_hot, 16 of 30 samples out. Three attempts on the schematic at ff_hot: 7/7 um upper units left 19 of 30 samples out, 15 segments of one unit 5 out (every carry under 0.3 mV, some under 0.01 mV) with about 60 um more row, and 15 segments of four units 1 out (least carry -0.029 mV) with some 360 um more row. What the halves' sinks and diodes share, near 0.05 mV, keeps the rows out of reach within the area goal (note on the trim DAC, carries under mismatch). The A-B-B-A rounding comes with the logic.
     - trim_carry_mismatch and trim_carry_mismatch_positive (30 samples at ff_hot), on the pending list; cal_function_mismatch comes with the logic.
   * - V13 (rows)
     - Wiring from out, m, mn, m2 and mn2 would move the DAC's unit currents and hold them there.
     - major
     - The layout part is above. The extracted wiring from those nets to the unit gates dg and dl is at most 0.052 fF, and the offset 20 us after each settle step at codes 0 and 255 is within 0.0005 mV of its operating point.
     - dac_gate_coupling; trim_hold.
   * - D1
     - The datasheet raised azero only with decide: too short an auto-zero, wrong decisions at ss, 1.62 V.
     - major
     - The datasheet keeps azero high from the code's setting through the settle.
     - cal_decisions, cal_decisions_high; the short order is not benched.
