# Phase margin at ff_hot and at low supply

With stage 3 saturated again, the phase margin at ff_hot was 53.6 deg (500 pF) and 54.4 deg (1 nF), and the crossing run at ff, 1.62 V, 85 C gave 52.4 deg. Operating points at tt and ff_hot showed that gm of MP and MN falls by 30% when hot, which slows the loop inside Cm. The macromodel, fed with those small-signal values by hand, reproduced the trend (69 deg at tt, 61 deg at ff_hot) and ranked the levers. Doubling FF1's share of stage 1's signal current was worth 6 deg and 1.5 times stage 2's gm was worth 8 deg.

Stage 2's driver was widened from 3 um to 20 um (about 120 uS at 5 uA) and FF1's signal device was made twice stage 1's mirror device, with the fixed sink reduced by the same current. The worst phase margin over the eight corners then became 59.5 deg, at ff, 1.62 V, 85 C (signoff run, schematic).

The range fingers of the floating pair were first switched at the gate by an NMOS pass device for vfp. At ff_hot vfp sits at 1.38 V, where that device barely conducts and leaves the finger's gate floating in AC. Both finger gates now have full transmission gates, and so has the gate of the second Ra.
