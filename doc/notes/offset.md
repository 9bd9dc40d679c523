# Offset of stage 1

The first cut gave an offset sigma of 3.1 mV over 30 mismatch samples at tt, against the stretch target of 2 mV. The input pair grew from 12 um by 1 um to 24 um by 2 um and the folding sources from 6 um by 2 um to 12 um by 4 um, keeping their aspect ratios. The sigma is now 1.57 mV. Cm grew from 5.4 pF to 5.8 pF to offset the small rise in gm1, which would otherwise have cut the worst phase margin to 56.7 deg.

A first attempt also enlarged stage 1's mirror and FF1's signal device by four in area. That put about 1.6 pF on d, whose pole then fell near 3 MHz, and the phase margin at ff, 1.62 V, 85 C dropped to 46 deg. The mirror was left at its first size.

## Offset at three corners, 100 samples

`make offset-record` runs the offset bench with 100 fixed-seed mismatch samples at tt, ss_hot and ff, 1.62 V, 85 C, outside CI because it takes several minutes. On the extracted core, with the triode mirror of the noise work, the sigma is 1.63 mV at tt, 1.67 mV at ss_hot and 1.58 mV at ff, 1.62 V, 85 C. The largest single sample is 5.3 mV. The hot corners read within 0.05 mV of tt, so the rise hot that the design review's second round expected from the weak-inversion pair did not appear.

The locked row takes 30 samples at tt, and its sigma moves with the draw: the same circuit gave 1.41 mV and 1.78 mV on two extractions whose device order differed, so a margin of about 20% to the 2 mV target is needed before the row can be counted on.
