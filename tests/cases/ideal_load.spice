* A drawn cell may hold no ideal element

.subckt top p vss
xm1 p p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
cw1 p vss 10f
.ends top
