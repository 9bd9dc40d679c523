# Departures from the architecture plan

The circuit follows the plan's topology. The sizes below differ from its tables, for the reasons given.

| Item | Plan | Circuit | Reason |
|---|---|---|---|
| Stage 2 current | 20 uA | about 5 uA | The product A2 times A3 above the RaCa frequency equals stage 2's gm times the mirror ratio times Ra. With a realistic stage 3 gm, 20 uA in stage 2 would give an inner loop far faster than its parasitic poles. A2 is about 2.5. |
| Stage 3 | no range fingers | one range finger, switched at its source | FF1 doubles in the 1 nF range, and stage 3 must carry its current without moving v1. |
| Ra and Ca | fixed | a second Ra and a second 5 pF Ca in the 1 nF range | Everything after stage 2 then scales by two with the load, so both ranges have the same poles. Without it the macromodel gave 55 deg in the 1 nF range. |
| FF1 | a mirror of stage 1's cascode mirror | a signal device twice stage 1's mirror device, plus a fixed sink from nb | A mirror large enough to carry stage 3's current dominated the loop (see the note on FF1). |
| Class-AB stacks | range fingers | none | The floating pair's range finger keeps its current density, so the stack voltages need no change. |
| Floating PMOS | 0.35 um or more | 1 um | Leakage in power-down at ff, 85 C. |
| Ra | 50 kOhm to 300 kOhm | 45 kOhm to 68 kOhm over the corners | Chosen with the macromodel for damping and phase margin. RaCa is 0.22 us to 0.34 us. |
| Cm | about 5.5 pF | 7.2 pF | 5.8 pF balanced the larger input pair's gm1 on the schematic; the extraction cost 12 deg at ss_cold_lowrc, and 7.2 pF won it back (see the core layout note). |
| Ra's middle node | no clamp | a diode-connected lvt PMOS to vdd | Keeps Ra out of saturation after large swings of gp (see the note on the limit cycle). |
| Corners | five | five locked corners and three crossings | The crossings are ss at 1.62 V and -20 C with low passives, ff at 1.62 V and 85 C, and ff at 1.98 V and -20 C with high passives. |
| Stage 1 mirror | saturated | lower pair 1/4 in triode, cascodes 8/2 | Its flicker noise set the input noise; the triode pair degenerates it and halves the gate area on d (see the noise note). |
| FF1 | one signal device | a signal device over a 12 uA current limit | Without the limit, d's swing after a falling step could latch the output stage on (see the note on the FF1 current limit). |
| Class-AB stacks | 2 uA | 8 uA, four to five times wider | Mismatch of the quiescent current (see the note on extraction loads and mismatch). |
