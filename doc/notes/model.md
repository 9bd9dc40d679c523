# Buffer model

The model bench builds the nodal model from block simulations of the netlist that the sign-off run uses, then compares its 1% settling with the transistors' settle step. Four faults of the first cuts are recorded here.

## Port nodes probed inside the core

The first admittance deck injected its test current into `xdut.xc.out`. Because out is a port of the core, that name is a new, unconnected node in ngspice, so the out row of the measured matrix was empty and Cm's current was booked against gp and gn (117 pF and 170 pF of apparent coupling). Ports are now probed by their top-level names, and only inner nets by their hierarchical ones.

## Stage 1's slew current counted twice

The large-signal step first saturated the current into v1 at the value measured with v1 held (3.3 uA at tt) and the current into d at its own limit. The mirror then added its share through d a second time, and the model slewed at 0.75 V/us against the transistors' 0.44 V/us, so it settled 25% early. The measured current already holds the pair and the mirror together, so both now saturate together: the limit in volts of input is the measured current over the pair's transconductance plus the mirror's share through d. The model then settled within 10% at every corner.

## A right-half-plane pole in the 1 nF range

With the floating pair's gates folded into gp and gn, the capacitance read at 1 MHz in the 1 nF range had a negative eigenvalue. The gate switches of the range's floating pair hide a node whose delay shows up as a transcapacitance, and the model found a pole at +1 GHz. Keeping only the reciprocal part of the capacitances removed that pole, but it also dropped the excess phase of the transconductances, and the model's phase margin then read 3 deg to 4.5 deg above the loop bench's. The gates (vfp, vfn and the 1 nF range's switched copies) and stage 1's folding nodes are now nodes of their own, and the capacitance matrix is kept whole. The model's phase margin now lies within 1 deg of the loop bench's at every corner, and its bandwidth within 0.5%.

## Margins of a loop with many states

python-control's stability_margins turns the state-space loop into polynomials, and with twelve states and a DC gain of 10^6 those overflowed into NaN. The model now evaluates the loop gain by a nodal solve on a logarithmic grid and refines the crossover by root finding. The two-pole test checks the result against the closed form.

## Ringing during the falling slew

The transistors' output falls in steps of about 0.2 us during the falling step, which the model does not show. A run at tt with the inner nodes saved shows gp and gn ringing at about 5 MHz, with gn swinging between 0.57 V and 0.85 V and Ra's middle node rising up to 94 mV above vdd, for as long as d stays below 0.55 V. There FF1 is cut off. The ringing dies away within about 0.3 us of d's return, and the settling and ripple rows are met with it. Its frequency lies close to the model's complex open-loop pole pair (4.5 MHz in magnitude at tt, before the folding nodes were added), which the outer loop no longer damps while stage 1 is saturated. The cause and its fix are given in the note on class-AB ringing during the falling step.

## A pole at 27 GHz under the stage 1 tail fault

The first sign-off run with the planted stage 1 tail fault stopped at ff_hot, where the model found an open-loop pole at +27 GHz and so gave no figure. The capacitances' unequal pairs, read at 1 MHz, can place such a mode far above the 100 MHz where the block simulations end, and near the crossover it acts only as a static gain. Modes above 1 GHz that land in the right half-plane are now reflected into the left half-plane, and the bench prints how many were. A right-half-plane pole below 1 GHz still fails the model. With the fault in place, model_ugb_500p then misses at six of the eight corners (0.63 MHz at ss_hot). After Ra and Ca were split between gp and gn, the same fault left a real mode at +720 MHz at ss_cold and ss_cold_lowrc, seven times the last simulated point, and the model gave no figure there. The band was lowered to 500 MHz, five times that point. A mode there shifts the phase at the crossover by under 0.2 deg, and with the fault the row misses at six corners again (0.62 MHz at ss_hot).

## The falling step at the fast corners

The third attempt on the falling step's slope reversal (note on class-AB ringing) halved FF1's signal device. The transistors' falling step then stayed inside the 1% band after its first entry and settled 0.13 us to 0.17 us sooner, while the model's step hardly moved, so model_settling missed at ff_cold (16.8%), ff_hot (17.5%) and ss_cold_lowrc (16.7%). The model lags the transistors at the fast corners in both directions (8% on the rising step at ff_hot in the same run). Saved inner nodes at ff_hot show why. As slewing starts, gp and gn ring near 7 MHz and gn first rises 0.2 V, twice its level during slewing, so the output falls about 40 mV faster than the model in the first 0.25 us, and as slewing ends the transistors' d returns within about 70 ns while the model's takes about 0.3 us. The model is linearised at the final level with the class-AB stage at rest, and during slewing gp swings 0.15 V in the model against 0.055 V in the transistors. Before the attempt, the falling step's ring took the transistors out of the band again and hid that lag.

No fix was made, because the change was not kept. A circuit whose falling step enters the band on its first approach at ff_cold needs a model whose large-signal step follows the output stage during slewing, or a better damped inner loop. Halving the drawn wiring on copies of the extracted netlists gave such a loop, and its falling step settled in 1.13 us at ff_cold against the model's 1.19 us for the circuit as drawn; the model was not run on those copies.

## A mode at 152 MHz through the bias lines

The first sign-off run on the compact floorplan gave no figure under the stage 1 tail fault at any corner: the model found a real open-loop pole at +152 MHz, below the 500 MHz band where modes are reflected. Its mode lay on fold1, fold2 and d. Read at 1 MHz, the capacitance matrix's block of the two folding nodes was not positive definite (74.7 fF and 121.6 fF on the diagonal, 106 fF between them at tt with the fault, against 94.7 fF, 132.8 fF and 65 fF without it). A sweep of that block from 10 Hz to 100 MHz showed the coupling between the folding nodes rising from 43 fF to 106 fF near 1 MHz and turning into a conductance above it, the mark of a node with its pole near 1 MHz that both halves share. Those are the bias lines pb and pc, which gate the folding sources, the cascodes and the DAC's two output cascodes on both sides and are held only by the bias block. The fault puts 0.9 uA more through each cascode, which raises that coupling.

pb and pc are now nodes of the model of their own, probed at the buffer's level, where the bias block meets the core. With them held, the coupling of the folding nodes is 32 fF at 1 MHz under the fault, the block is definite, and the pole is gone. On the circuit as drawn the model's bandwidth and phase margin moved by under 0.1% and 0.03 deg at every corner (`signoff sim signoff/osalume.toml model`, extracted core), and under the fault model_ugb_500p misses at seven corners of eight (0.60 MHz at ss_hot).
