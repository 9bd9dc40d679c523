* Osalume FF1 lower driver

.subckt osalume_ff1 vdd vss d gn nb r_en

* feedforward device, twice stage 1's mirror device (about 3 uA)
xm1 gn d vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* fixed sink, six and a half nb units (13 uA), so stage 3 runs near 17 uA
xm2 gn nb vss vss sky130_fd_pr__nfet_01v8 w=26 l=2 ad=7.54 as=7.54 pd=52.58 ps=52.58

* 1 nF range fingers, switched at their sources
xm3 gn d s3 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4 gn nb s3 vss sky130_fd_pr__nfet_01v8 w=26 l=2 ad=7.54 as=7.54 pd=52.58 ps=52.58
xs3 s3 r_en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends osalume_ff1
