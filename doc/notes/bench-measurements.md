# Bench measurement traps

ngspice's `meas` does not run on a noise analysis, so the first noise bench gave no figure. The bench now runs `.noise` at the single frequency of 10 kHz and prints the input-referred density directly.

The loop bench compares the gain against fb with the gain against the AC source. At 1 mHz they differ by 30 to 50 dB, because with more than 100 dB of gain the break's inductor loads fb heavily at that frequency. The comparison is therefore made at 0.1 Hz, where the break is transparent and the gain is still flat. In a trial with standard-threshold stages 2 and 3 the gain reached 137 dB and a 1 GH inductor leaked 0.14 dB at 0.1 Hz, so the break now uses 1 TH, and the DC gain figure is always v(out)/v(fb) at 1 mHz.
