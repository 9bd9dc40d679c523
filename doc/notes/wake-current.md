# Supply current while waking

## The fault

In power-down, stage 1's output v1 was clamped to vss. When pd fell, stage 2's driver, whose gate is v1, was off, so v2 stood high, stage 3 was off and FF1's sink pulled gp low: MP came on with its whole gate drive and charged the line at its full current before the loop could take hold. The output jumped from 0 V to about 0.7 V in about 0.1 us and turned back by about 80 mV, because out pulled v1 up through Cm only as it rose. The supply current peaked at 5.3 mA (ss_hot) to 10.0 mA (ff_cold) for about 100 ns (wake bench, 1 nF range, extracted one-row core), on the analog supply that the sensor's pixels share at every frame start. No row bounded it.

## The fix

v1 is now clamped to vdd in power-down, by a small standard-threshold PMOS in stage 2 (an lvt clamp leaks about 0.3 uA into v1 at ff, 85 C, 5.5 mV at the input), and stage 1's NMOS clamp on v1 is gone. Stage 2's driver gets a source switch of FF2's size, open in power-down, so that the high v1 draws no current there. When pd falls, stage 2 is driven hard, v2 is low, stage 3 holds gp high and MP off, and the output stays at the line's level. Stage 1 then slews v1 down into its range through Cm, and the output follows at the slew rate that Cm sets.

## Figures

The row wake_peak_current takes the supply current from vdd after pd falls, averaged over a 20 ns window moved across the whole wake-up, at every corner in both ranges (the wake bench with its line of 500 pF or 1 nF). In `signoff run signoff/osalume.toml` on the circuit, layout, model and benches of commit 0d8bbe1 (extracted core, bias as schematic) it is 0.44 mA to 0.86 mA in the 500 pF range and 0.87 mA to 1.72 mA in the 1 nF range, the most at ff_cold, against the 2 mA limit. Read from that run's waveforms, the output moves by under 1 mV until it starts to climb (passing 5 mV) 2.2 us to 3.3 us after pd falls, then climbs to 0.9 V without turning back and overshoots by at most 1.1 mV (ff_hot). wake_1n, the time to 1% of 0.9 V in the 1 nF range, is 4.2 us to 5.7 us against the 20 us limit, where it was 1.1 us to 1.5 us with the spike. The power-down currents stay at 0.22 uA (supply) and 0.07 uA (output) at 85 C.
