* Osalume stage 2 common source

.subckt osalume_stage2 vdd vss v1 v2 en

* NMOS driver in weak inversion, about 7 uA and 140 uS; v1 rests at its vgs
xm1 v2 v1 s1 vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* source switch, FF2's size; opens in power-down, while v1 is held at vdd
xs1 s1 en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* diode load, short, about 70 uS so A2 is near 2; twice its first width, because a
* lower A2 damps the loop inside Cm, which the drawn wiring had left ringing near 6 MHz
xm2 v2 v2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* power-down clamp, keeps stage 3 off
xcv2 v2 en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Power-down clamp of v1, to vdd rather than vss. After pd falls, stage 1 then slews v1
* down into its range while the output holds the line; from vss, out had to pull v1 up
* through Cm and charged the line at MP's full current. Standard threshold, because an
* lvt clamp leaks about 0.3 uA into v1 at ff, 85 C, 5.5 mV at the input.
xcv1 v1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends osalume_stage2
