# Input noise at 10 kHz

The stretch target is 60 nV/rtHz at 10 kHz. The schematic read 80.7 nV/rtHz at ss_hot and 74.4 at tt before this work (`signoff sim signoff/osalume.toml noise`, schematic with the review's wire loads and Cm at 5.8 pF).

## Breakdown

A per-device .noise run at 10 kHz (`make noise-breakdown`, which reruns the noise deck with every source printed) showed that flicker noise of stage 1's lower mirror pair, xm3 and xm4 (4/2), gave 74% of the total at ss_hot. Each of the two gave 49 nV/rtHz input-referred, 46 of it flicker. The input pair gave 18% (24 nV/rtHz each, mostly thermal), the folding sources 7% and the mirror's cascodes 1.4%. Everything else was under 1 nV/rtHz a device. The mirror alone therefore had to fall by about 1.8 times to reach 60.

## Attempts

Each attempt was run with `signoff sim` on the schematic, for the noise, loop, settle (30 samples at ff_cold), oppoint, inrange, offset, buffer, wake and pd benches.

| Attempt | Noise, ss_hot and tt (nV/rtHz) | Worst phase margin, 500 pF (deg) | Least of 30 samples (deg) | Outcome |
|---|---|---|---|---|
| Before | 80.7, 74.4 | 65.7 | 59.4 | |
| 1: mirror four times the area at the same aspect (8/4) | 58.0, 51.4 | 57.8 | 51.6 | rejected, the gate area on d doubled to about 0.55 pF and cost 8 deg |
| 2: mirror long and narrow (1/4) in triode, cascodes 8/2, FF1's signal device 2/4 | 50.7, 45.0 | 68.0 | 61.9 | kept |
| 3: attempt 2 with stage 1 at 8 uA and Cm at 7.2 pF | 45.3, 39.5 | 71.2 | 65.6 | rejected, 4 of 30 samples at ff_cold fell into a limit cycle after the falling step, and MN's least quiescent sample fell to 29.4 uA |

Attempt 2 runs the lower mirror pair in triode at about 0.13 V, which degenerates it, so its flicker noise reaches the output with less gain, and it halves the gate area on d, which raises the phase margin. FF1's signal device shrinks with it and stays saturated, carrying 3.3 uA to 5.5 uA over the corners. The cascodes grow to 16 um² because their own flicker noise comes next. The cost is a systematic offset of about 0.27 mV, because d now rests about 0.3 V above v1.

Standard-threshold folding sources were tried on a copy of the decks outside the sign-off. With the pb diode resized on 4 um long units, their headroom held at ss_cold, but the noise rose to 53.2 nV/rtHz at ss_hot, so they stay lvt.

## Result

On the extracted core, with the current limit under FF1 that a later run needed, the noise is 52.0 nV/rtHz at ss_hot and 41.4 at its best corner (`signoff run signoff/osalume.toml`, row noise_10k). The stretch row is met. After attempt 2, the input pair gives 44% of the total, the mirror 30%, the folding sources 17% and the cascodes 6.5%.
