# Large-signal limit cycle through Ra

A trial that only enlarged stage 1's folding sources made the whole-buffer bench fail at ff_cold in the 500 pF range. After waking from 0 V the output kept swinging between about 0.65 V and 1.1 V until the 1.3 V step, an error of 198 mV. The committed circuit passed the same bench, and the same deck run in ngspice without signoff's HSPICE compatibility setting also passed, so the circuit sat close to a large-signal boundary.

Waveforms of the inner nodes gave the cause. During wake-up gp falls to about 0.13 V, and Ca pulls Ra's middle node m down with it to near 0.5 V. Ra is a PMOS in triode only while m stays within its overdrive (about 0.4 V) of vdd. Beyond that it saturates at a few microamps, so m recovers at well under 1 V/us and gp's load is no longer Ra. The inner loop then has far more gain above the RaCa frequency than it was sized for, and its oscillation keeps m low.

A diode-connected lvt PMOS from vdd to m, and one to m2, now clamps the middle nodes to a threshold below vdd. At the quiescent point m rests at vdd and the clamps are off, so the small-signal loop is unchanged (phase margin within 0.7 deg). With the clamps, the whole-buffer error is below 0.04 mV at every corner, with the folding sources enlarged as well.

The whole-buffer bench was also run once outside CI with the first level at 1.3 V instead of 0.9 V, so that the wake-up swing is the largest the input range allows, and then 0.8 V and 1.3 V and 0.8 V. Its error stayed below 0.04 mV at all eight corners in both ranges (`signoff sim` on a copy of the buffer deck, schematic).
