# Standard-threshold stage 2 load and stage 3 driver

Stage 2's diode load and stage 3's driver and range finger were made pfet_01v8 instead of pfet_01v8_lvt, to cut the threshold mismatch of that mirror. The small-signal results improved: the DC gain rose by about 11 dB and the phase margin at ff, 1.62 V, 85 C by 7 deg. The large-signal step did not. With the widened class-AB stacks, the settle bench at ff_cold oscillated after the falling step (167 mV of ripple, the step never settled), and one of 30 mismatch samples still did so when the floating PMOS was narrowed again.

Waveforms of the failing sample showed the oscillation near 2.5 MHz, with gp swinging from 0.7 V to 1.6 V and gn up to 1.4 V, and supply current peaks of 2.5 mA. The standard-threshold load leaves v2 near 0.8 V at ff_cold instead of 1.4 V, so stage 3 has far more current to give once v2 falls, and it drives gp through a swing that turns the floating PMOS hard on. With the lvt load and the standard driver the sample settled, but such a mirror has no defined ratio across corners. Wider standard devices (4/0.5 and 16/0.5) and longer ones (5/1 and 20/1) both oscillated.

The lvt mirror was kept. Its mismatch is covered by the phase-margin rows under 30 mismatch samples, whose least sample is 59.4 deg, once the output stage's wider stacks had raised the margin.
