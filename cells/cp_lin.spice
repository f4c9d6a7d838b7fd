.subckt cp_lin vin vss phi1 phi1b phi2 phi2b p6 vcp

* plate drivers, phase 1 and phase 2
xdrive1 vin vss phi1b plate1 cp_lin_driver
xdrive2 vin vss phi1 plate2 cp_lin_driver

* stages 7 to 18
xs7 p6 p7 plate1 plate2 cp_lin_stage
xs8 p7 p8 plate1 plate2 cp_lin_stage
xs9 p8 p9 plate1 plate2 cp_lin_stage
xs10 p9 p10 plate1 plate2 cp_lin_stage
xs11 p10 p11 plate1 plate2 cp_lin_stage
xs12 p11 p12 plate1 plate2 cp_lin_stage
xs13 p12 p13 plate1 plate2 cp_lin_stage
xs14 p13 p14 plate1 plate2 cp_lin_stage
xs15 p14 p15 plate1 plate2 cp_lin_stage
xs16 p15 p16 plate1 plate2 cp_lin_stage
xs17 p16 p17 plate1 plate2 cp_lin_stage
xs18 p17 p18 plate1 plate2 cp_lin_stage

* output diode in its own p-well on vcp, inside a deep n-well on vcp
* wide and lvt: about 40 mV at 0.14 nA at tt
xdiode p18 p18 vcp vcp sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 ad=29 as=29 pd=200.6 ps=200.6
.ends

.subckt cp_lin_stage in out platex platey

* input switches in an isolated p-well on the stage input
* 0.1 V of gate drive: wide enough to pass the loaded step in a half period of the ring,
* l=0.5 for a better on/off ratio than the minimum length
xnx x y in in sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 ad=29 as=29 pd=200.6 ps=200.6
xny y x in in sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 ad=29 as=29 pd=200.6 ps=200.6

* output switches, n-well on the stage output
xpx out y x out sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpy out x y out sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* branch capacitors, 5 pF
xcx x platex sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcy y platey sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends

.subckt cp_lin_driver vin vss in out

* input stage at the clock generator's load limit
xn0 a0 in vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp0 a0 in vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* taper by four in copies of one pair, 8/0.15 nfet against 0.6/1 pfet, which
* switches at vin/2 at 100 mV; other ratios drift with the narrow pfet bins
xn1 a1 a0 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1
xp1 a1 a0 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=1
xn2 a2 a1 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4
xp2 a2 a1 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=4
xn3 a3 a2 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=16
xp3 a3 a2 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=16
xn4 a4 a3 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=64
xp4 a4 a3 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=64
xn5 a5 a4 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=256
xp5 a5 a4 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=256
* last stage: 12 stages of plates, about 60 pF
xn6 out a5 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1024
xp6 out a5 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.6 l=1 ad=0.17 as=0.17 pd=1.78 ps=1.78 m=1024
.ends
