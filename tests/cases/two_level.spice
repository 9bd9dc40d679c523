* Two-level netlist for the layout reader

.subckt leaf a b vss
xm1 a b vss vss sky130_fd_pr__nfet_01v8 w=8 l=1
xm2 b a inner vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
.ends leaf

.subckt top p q vss
x1 p q vss leaf
x2 q p vss leaf
xc1 p q sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends top
