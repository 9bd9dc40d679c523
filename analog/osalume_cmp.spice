* Osalume calibration comparator (interim stand-in, pulls cmp low)

.subckt osalume_cmp vdd vss sense azero decide en cmp
xstub cmp azero vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends osalume_cmp
