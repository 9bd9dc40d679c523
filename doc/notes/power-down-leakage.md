# Power-down leakage at ff, 85 C

The power-down current was 1.19 uA at ff, 85 C (limit 1 uA). An operating point of the down state, listed device by device, gave the cause. The lvt PMOS pull-ups of the pd inverter and the range inverter (1 um by 0.35 um) each leaked 0.41 uA with their gates at vdd. The floating class-AB PMOS and its range finger (0.5 um long) each leaked 0.15 uA with gp clamped to vdd and gn clamped to vss, because the whole supply stands across their channels.

Every logic pull-up is now a standard-threshold pfet_01v8, and the floating PMOS and its stack twin are 1 um long. The power-down current is 0.19 uA at ff, 85 C in the signoff run of the same change (schematic).
