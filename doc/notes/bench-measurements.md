# Bench measurement traps

ngspice's `meas` does not run on a noise analysis, so the first noise bench gave no figure. The bench now runs `.noise` at the single frequency of 10 kHz and prints the input-referred density directly.

The loop bench compares the gain against fb with the gain against the AC source. At 1 mHz they differ by 30 to 50 dB, because with more than 100 dB of gain the break's inductor loads fb heavily at that frequency. The comparison is therefore made at 0.1 Hz, where the break is transparent and the gain is still flat. In a trial with standard-threshold stages 2 and 3 the gain reached 137 dB and a 1 GH inductor leaked 0.14 dB at 0.1 Hz, so the break now uses 1 TH, and the DC gain figure is always v(out)/v(fb) at 1 mHz.

The oppoint bench first read MP's and MN's currents and Ra's conductance through device probes, which the extraction renumbers. It now drives a replica of each output source switch, and of Ra, outside the core, with its twin's gate and drain voltages. A first attempt copied those voltages with controlled sources whose controlling nodes named the core's inner nets. That failed twice: a port of the core is named at the level above it (xdut.vra, not xdut.xc.vra), and on the extracted netlist an element line is not rewritten, so the controlling node was a new, floating node and the operating point failed. The bench now reads the voltages in its control block after a first operating point, sets the replica sources with `alter`, and solves again. The class-AB nets that it reads (vfp, vfn and the four source nodes) were brought up from the output block to the core, so that they have the same name on the schematic and on the extraction.

With the offset trim's benches added, the whole of CI took 22.5 minutes on 8 cores against its 20-minute budget. The settle and wake benches now print every 5 ns instead of every 2 ns, which is also their largest time step, the buffer bench every 10 ns instead of 5 ns, and the calibration transient every 20 ns. On the extracted core at tt, ss_hot and ff_cold, the settling times moved by under 0.05%, the wake-up time by under 0.01%, reversal_mv by under 0.5%, and the buffer's settled errors not at all; the settle bench runs in half the time. The range bench keeps its 2 ns step, because its peak excursions moved by up to 5% at 5 ns.
