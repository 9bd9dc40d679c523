* Osalume reference buffer

.subckt osalume vdd vss inp fb out ibias pd range trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 decide azero cmp
xb vdd vss ibias pd nb nc pb pc vra en pdbuf osalume_bias
xc vdd vss inp fb out range nb nc pb pc vra en pdbuf trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 decide azero cmp osalume_core
.ends osalume
