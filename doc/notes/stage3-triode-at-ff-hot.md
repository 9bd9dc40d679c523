# Stage 3 in triode at ff_hot

The first cut had stage 2's diode load and the stage 3 driver 2.5 um long in strong inversion (about 0.45 V of overdrive). At ff_hot the lvt MP needs only 0.34 V of source-gate voltage, so gp sat 0.34 V below vdd while stage 3 needed about 0.5 V. Stage 3 left saturation, the open-loop gain fell to 107 dB and the phase margin to 39 deg (500 pF) and 37 deg (1 nF). The figures come from `signoff sim signoff/osalume.toml loop` on the schematic.

The load and the driver were made 0.5 um long and four times wider in aspect, so their overdrive at ff_hot is near 0.1 V. A2 times A3 above the RaCa frequency depends only on stage 2's gm, the mirror ratio and Ra, so the loop dynamics did not move. The gain at ff_hot came back to 115 dB.
