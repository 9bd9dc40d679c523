* Osalume FF1 lower driver

.subckt osalume_ff1 vdd vss d gn nb r_en vfn

* feedforward device, twice as wide as stage 1's mirror device; saturated while the
* mirror is in triode, so it carries 3.3 to 5.5 uA over the corners
xm1 gn d l1 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Current limit under the feedforward device, six nb units (12 uA). After a large
* falling step d swings up by 0.3 V, and FF1 unlimited then pulls both output gates
* down until MP and MN conduct milliamps together and the loop stays stuck.
xl1 l1 nb vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58

* fixed sink, eleven nb units (22 uA), so stage 3 runs near 26 uA; at 13 uA the gates were
* too slow for 10 dB of gain margin on the drawn core
xm2 gn nb vss vss sky130_fd_pr__nfet_01v8 w=44 l=2 ad=12.76 as=12.76 pd=88.58 ps=88.58

* keeper on d, a standard-threshold follower from vfn, small and 0.2 V short of its
* threshold at rest. While stage 1 slews down it holds d near 0.55 V instead of 0.4 V,
* so FF1 stays on and does not step back into gn, kicking the output up, as slewing ends.
xk vdd vfn d vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 1 nF range fingers, switched at their sources
xm3 gn d l3 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl3 l3 nb s3 vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm4 gn nb s3 vss sky130_fd_pr__nfet_01v8 w=44 l=2 ad=12.76 as=12.76 pd=88.58 ps=88.58
xs3 s3 r_en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends osalume_ff1
