# Output latched on after a falling step

With the noise fix in stage 1 and the core extracted, one of 30 mismatch samples of the settle bench at ff_cold never settled after the 1.3 V to 0.8 V step. The output stopped near 0.74 V with 2.7 mA through the supply, with gp at 0.7 V and gn at 0.49 V, so MP and MN both conducted hard.

Waveforms of the failing sample showed the cause. When the output undershoots, the input pair steers the whole tail current to the mirror's side of stage 1, and the triode mirror, which is five times weaker than before, lets d rise from 0.84 V to 1.1 V to carry it. FF1's signal device then sinks several times its quiescent current, and the floating NMOS of the class-AB pair, strongly on, drags gp down with gn. MP turns fully on while gn stays high enough to keep MN on, and stage 3, cut off by the same overshoot, has nothing left to pull gp back up.

An NMOS of six nb units (12 uA) now sits under FF1's signal device and under its range finger, so FF1's signal current cannot rise much above twice its largest quiescent current. It degenerates FF1 a little in small signal, and the worst phase margin on the extracted core moved from 70.9 deg to 68.7 deg. Every one of 30 samples now settles at ff_cold, ff, 1.62 V, 85 C and ss_cold_lowrc (`signoff sim signoff/osalume.toml settle --samples 30`, extracted core). Row stable_500p_mismatch keeps this check at ff_cold and at ff, 1.62 V, 85 C.
