* Osalume class-AB output

.subckt osalume_output vdd vss gp gn out nb pb en pdbuf r_en r_enb vfp vfn sp sn sp2 sn2

* MP six times its upper stack device and MN 7.5 times its own (about 60 uA quiescent)
xmp out gp sp vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmn out gn sn vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58

* source switches; standard threshold so that the lvt devices leak little in power-down
xsp sp pdbuf vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsn sn en vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* floating class-AB pair; the PMOS sits in its own n-well tied to gp and is
* 1 um long, because at 0.5 um it leaks 0.15 uA with the whole supply across it in power-down
xmpf gn vfp gp gp sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmnf gp vfn gn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* PMOS stack, 10 uA in weak inversion; the upper device twins MP, the lower twins the
* floating PMOS. 10 um wide so that their mismatch moves MP's current by less than 10%.
* Raised with FF1's sink, which sets the floating pair's current, so that MP's stays put
xp1 s1 s1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp2 vfp vfp s1 s1 sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpi vfp nb vss vss sky130_fd_pr__nfet_01v8 w=20.8 l=2 ad=6.032 as=6.032 pd=42.18 ps=42.18

* NMOS stack, 8 uA in weak inversion, widened with the PMOS stack and raised with it
xn1 t1 t1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 vfn vfn t1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xni vfn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10.4 l=2 ad=3.016 as=3.016 pd=21.38 ps=21.38

* 1 nF range fingers of MP and MN
xmp2 out gp sp2 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
xsp2 sp2 r_enb vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmn2 out gn sn2 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xsn2 sn2 r_en vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* 1 nF range fingers of the floating pair, switched at the gate; vfp and vfn move
* from near a rail at ss_cold to mid-supply at ff_hot, so each gate gets a full transmission gate
xmpf2 gn vfp2 gp gp sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmnf2 gp vfn2 gn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xgp1 vfp r_en vfp2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp3 vfp r_enb vfp2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgp2 vfp2 r_en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgn1 vfn r_enb vfn2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgn3 vfn r_en vfn2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgn2 vfn2 r_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamps on gp, gn and the floating pair's gates
xcgp gp en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcgn gn pdbuf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcfp vfp en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcfn vfn pdbuf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends osalume_output
