# Extraction loads and class-AB mismatch

The schematic's wire loads were raised to the estimates of the design review's second round before the core was drawn: 25 fF on v1 and d, 15 fF on v2, 30 fF on gp, 20 fF on gn and 40 fF on each middle node, m and m2. With them, the phase margin at ff, 1.62 V, 85 C was 58.1 deg (500 pF) and 59.1 deg (1 nF) (`signoff sim signoff/osalume.toml loop --corner ff_hot_lowv --at range_1n=0,1`, schematic).

The class-AB stacks were then widened for mismatch. The first cut kept the current density and the lengths, with four times the area: the stacks carry 8 uA instead of 2 uA, xp1 8/0.5, xp2 8/1, xn1 and xn2 4/0.5, with xpi and xni four times as wide. The PMOS stack's headroom at ss_cold fell to 0.144 V, under the 0.15 V row, because the wider lvt devices have a slightly larger threshold than the 2 um ones. Widening xp1 to 10 um and xp2 to 10 um (the floating PMOS's own width) restored it to 0.177 V.

MP's quiescent current under 30 mismatch samples at ss_cold then reached down to 29.7 uA in MN, under the 30 uA floor. The floating PMOS sets MP's source-gate voltage as the stack's voltage less its own, so a wider floating PMOS raises MP's current. At 14 um the least sample was 40.8 uA, but a sample at ff_cold then fell into a large-signal oscillation on the falling settle step (164 mV of ripple). At 12 um every sample settles and the least MN current is 33.7 uA (ss_cold_lowrc) (`signoff sim signoff/osalume.toml oppoint --samples 30`, schematic).

With these changes the phase margin at ff, 1.62 V, 85 C rose to 69.4 deg (500 pF) and 70.3 deg (1 nF), because the output stage runs at about 70 uA there instead of 53 uA. Its least sample over 30 is 64.9 deg. The worst corner is now ss_cold_lowrc, 65.7 deg nominal and 59.4 deg at its least sample. Rows out_quiescent_p_mismatch, out_quiescent_n_mismatch, pm_500p_mismatch and pm_1n_mismatch keep these checks in the sign-off.
