* Osalume reference buffer

.subckt osalume vdd vss inp fb out ibias pd range
xb vdd vss ibias pd nb nc pb pc vra en pdbuf osalume_bias
xc vdd vss inp fb out range nb nc pb pc vra en pdbuf osalume_core
.ends osalume
