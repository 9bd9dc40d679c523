* Osalume FF2 output feedforward

.subckt osalume_ff2 vdd vss v1 out en r_en

* a copy of stage 2's driver (about 5 uA); adds sink current while v1 is high
xm1 out v1 s1 vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs1 s1 en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 1 nF range finger
xm2 out v1 s2 vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs2 s2 r_en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends osalume_ff2
