# Control pins below vdd

## The fault

The control pins (pd, range, trim7 to trim0, decide and azero) are driven by logic on the chip's digital supply, which can sit anywhere from 1.62 V to 1.98 V whatever vdd is. A high pin can therefore stand 0.36 V under vdd. Every pin drove the gate of a PMOS whose source is on vdd, and a 0.15 um pfet_01v8 is half on with its gate 0.36 V under its source: at ff, 85 C a 1 um wide one passes 3.5 uA and a 0.42 um wide one 0.29 uA (a device-level operating point at vdd 1.98 V, gate at 1.62 V).

The pd bench drove every pin from vdd, so it could not see this. With the pins from a separate 1.62 V source at vdd 1.98 V, the pd bench at ff_hot (85 C) on the extracted core of commit 7924d6e, bias as schematic, gave:

| Pins from 1.62 V | Supply current in power-down |
|---|---|
| pd and trim7, code 128, range low | 3.77 uA |
| all, code 127, range high | 5.48 uA |
| none (every pin at vdd), code 127, range high | 0.24 uA |

The limit is 1 uA. The pd input inverter in the bias passed most of it, the seven high code inverters of the DAC the rest. In the active buffer the range decode's pull-up leaked too, and the DAC's b steering switches, whose gates took the pins directly, opened partly, with their sources at 1.74 V. A hand run of the active buffer on that extracted core (ff_hot, vdd 1.98 V, code 127, tran to 20 us) moved the offset by 0.018 mV and the supply current by 2.0 uA (500 pF range) and 5.4 uA (1 nF range) when the pins went from vdd to 1.62 V.

## The fix

Every PMOS whose gate a pin drives is now 0.5 um long, which removes the short-channel threshold roll-off. At ff, 85 C with the gate 0.36 V under a 1.98 V source it passes 0.3 nA at 0.42 um wide and 0.1 nA at 1 um wide.

| Pin | Device | Was | Now |
|---|---|---|---|
| pd | xi1 of the bias (pd input inverter) | 1 / 0.15 | 1 / 0.5 |
| range | xnd1 of the core (range decode) | 1 / 0.15 | 1 / 0.5 |
| trim7 to trim0 | xi0p to xi7p of the DAC (code inverters) | 0.42 / 0.15 | 0.42 / 0.5 |
| trim7 to trim0 | xw0b to xw7b of the DAC (b steering switches) | 0.42 / 0.15 | 0.42 / 0.5 |
| decide | xdp of the calibration switches (decide inverter) | 1 / 0.15 | 1 / 0.5 |
| decide | xw4 of the comparator (window gate) | 0.42 / 0.3 | 0.42 / 0.5 |
| azero | xa4 of the comparator (zero gate) | 0.42 / 0.3 | 0.42 / 0.5 |

Sizes are W / L in um. No device was added, and the NMOS on the pins are unchanged, because a pin at 1.62 V still turns them fully on. The b steering switches take the pins directly, and 0.5 um keeps them off with 0.125 V across the gate, so the off side leaks far below a trim step (about 3 nA). The drawn core grew from 58,280 um2 to 58,543 um2.

## Figures after the fix

The rows pd_current_logic_levels and pd_output_logic_levels run the pd bench at every corner at 85 C and vdd 1.98 V, with pd, range and the code pins (127, range high) from 1.62 V. On the extracted core of this change, bias as schematic, the supply current is 0.166 uA at most (the ff corners) and the output current 0.070 uA, against 1 uA. With every pin at vdd, pd_current is 0.164 uA and pd_output 0.070 uA at most (ff, 85 C).

The same hand run of the active buffer (ff_hot, vdd 1.98 V, code 127, extracted core) gives an offset of -0.1154 mV and 144.6 uA in the 500 pF range, and -0.1132 mV and 247.4 uA in the 1 nF range, with the pins at vdd and at 1.62 V alike (within 10 nV and 10 nA).

The planted fault pd_inverter_short_pmos puts the pd inverter's PMOS back at 0.15 um. In the sign-off run of commit b4a6ae2 pd_current_logic_levels catches it at 3.49 uA (ff_cold, 85 C), against 0.173 uA without it.
