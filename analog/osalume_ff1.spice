* Osalume FF1 lower driver

.subckt osalume_ff1 vdd vss d gn nb r_en

* feedforward device, a 1:1 copy of stage 1's mirror (3 uA)
xm1 gn d vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fixed sink, eight nb units (16 uA), so stage 3 runs near 19 uA
xm2 gn nb vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

* 1 nF range fingers, switched at their sources
xm3 gn d s3 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 gn nb s3 vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xs3 s3 r_en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends osalume_ff1
