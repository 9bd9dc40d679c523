# Zero-current state in the bias chain

The first bias netlist cascoded the sink that feeds the pb diode with the nc line, while nc itself is made from a pb device. With no current in pb, nc sits at vss and the cascode stays off, so the chain had a stable zero-current state. This was found by reading the netlist before it was simulated. The pb sink is now a plain nb unit, so pb follows nb directly, and only the later sinks are cascoded.
