* Osalume core

.subckt osalume_core vdd vss inp fb out range nb nc pb pc vra en pdbuf trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 decide azero cmp

* gain stages and feedforward stages
x1 vdd vss inp fbg v1 d nb pb pc nc pdbuf fold1 fold2 osalume_stage1
x2 vdd vss v1 v2 en osalume_stage2
x3 vdd vss v2 gp gn vra r_en r_enb osalume_stage3
xf1 vdd vss d gn nb r_en vfn osalume_ff1
xf2 vdd vss v1 out en r_en osalume_ff2
* the class-AB control and source nets are brought up to this level, where the
* benches probe them on the extracted core too
xo vdd vss gp gn out nb pb en pdbuf r_en r_enb vfp vfn sp sn sp2 sn2 osalume_output

* Cm, 7.2 pF from out to v1, sized for margin on the extracted core at ss_cold_lowrc;
* bottom plates on out, which the line holds still
xcm1 v1 out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm2 v1 out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm3 v1 out sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcm4 v1 out sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* offset trim: DAC on the folding nodes, the fb gate's switches, the comparator on out
xt vdd vss nb pc en pdbuf fold1 fold2 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 osalume_trim_dac
xs vdd vss fb inp fbg decide osalume_calsw
xk vdd vss out azero decide en cmp osalume_cmp

* range decode, 1 nF fingers only while active
* xnd1 is 0.5 um long, so that a range pin 0.36 V under vdd leaves it off (0.1 nA at
* ff, 85 C against 3.5 uA at 0.15 um)
xnd1 r_enb range vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd2 r_enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd3 r_enb range nd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnd4 nd en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xiv1 r_en r_enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xiv2 r_en r_enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends osalume_core
