* Osalume stage 1 folded cascode

.subckt osalume_stage1 vdd vss inp fb v1 d nb pb pc nc pdbuf fold1 fold2

* input pair, lvt so that inp reaches 0.8 V at ss_cold; 48 um2 each for offset
xm1 fold1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm2 fold2 fb tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58

* tail, three nb units (6 uA), unstacked for headroom at inp 0.8 V
xmt tail nb vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* folding sources, 4 um long for matching; at their low drain voltage they carry 4.0 uA
* at tt, and the trim DAC adds 0.4 uA at mid-scale, so that 2.9 uA go to the pair
* and 1.5 uA to the cascode branch as before the trim
xmf1 fold1 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10.9 l=4 ad=3.161 as=3.161 pd=22.38 ps=22.38
xmf2 fold2 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10.9 l=4 ad=3.161 as=3.161 pd=22.38 ps=22.38

* PMOS cascodes
xmc1 v1 pc fold1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc2 d pc fold2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* low-voltage cascode mirror, d is its gate and drives FF1; the lower pair is long and
* narrow and runs in triode at about 0.13 V, which degenerates it and cuts its flicker
* noise, and the cascodes are 16 um2 because their own flicker noise is then next in line
xn1 v1 nc x1 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2 d nc x2 vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3 x1 d vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4 x2 d vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamp on d; v1 is clamped to vdd in stage 2
xcd d pdbuf vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends osalume_stage1
