* ring oscillator of plain lvt inverters, run from the generator input

.subckt ring_osc vin vss stop done clk

* ring stages
* The pfet is 20 um long, the longest the kit models, because the window of P/N ratios that keeps the
* swing at both ss 0 C and ff 70 C narrows as the pfet gets shorter. P/N of 1.5 sits at the centre of that window.
Xstage1n stage2 stage1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstage1p stage2 stage1 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.63 l=20 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
Xstage2n stage3 stage2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstage2p stage3 stage2 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.63 l=20 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
Xstage3n stage4 stage3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstage3p stage4 stage3 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.63 l=20 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
Xstage4n stage5 stage4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstage4p stage5 stage4 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.63 l=20 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
Xstage5n stage6 stage5 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstage5p stage6 stage5 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.63 l=20 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
Xstage6n stage7 stage6 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstage6p stage7 stage6 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.63 l=20 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
Xstage7n stage8 stage7 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstage7p stage8 stage7 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.63 l=20 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
Xstage8n stage9 stage8 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstage8p stage9 stage8 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.63 l=20 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
Xstage9n stage10 stage9 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstage9p stage10 stage9 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.63 l=20 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
Xstage10n stage11 stage10 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstage10p stage11 stage10 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.63 l=20 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
Xstage11n stage12 stage11 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstage11p stage12 stage11 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.63 l=20 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
Xstage12n stage13 stage12 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstage12p stage13 stage12 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.63 l=20 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
Xstage13n stage14 stage13 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstage13p stage14 stage13 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.63 l=20 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
Xstage14n stage15 stage14 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstage14p stage15 stage14 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.63 l=20 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
Xstage15n stage16 stage15 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstage15p stage16 stage15 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.63 l=20 ad=0.1827 as=0.1827 pd=1.84 ps=1.84

* stage17 holds stage1 up against the stop devices
* It is nine unit inverters in parallel, fed by three, because a single wide pair falls in other model bins
* and loses the unit's balance at ss 0 C.
Xstage16n1 stage17 stage16 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstage16p1 stage17 stage16 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.63 l=20 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
Xstage16n2 stage17 stage16 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstage16p2 stage17 stage16 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.63 l=20 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
Xstage16n3 stage17 stage16 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstage16p3 stage17 stage16 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.63 l=20 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
Xstage17n1 stage1 stage17 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstage17p1 stage1 stage17 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.63 l=20 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
Xstage17n2 stage1 stage17 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstage17p2 stage1 stage17 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.63 l=20 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
Xstage17n3 stage1 stage17 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstage17p3 stage1 stage17 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.63 l=20 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
Xstage17n4 stage1 stage17 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstage17p4 stage1 stage17 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.63 l=20 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
Xstage17n5 stage1 stage17 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstage17p5 stage1 stage17 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.63 l=20 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
Xstage17n6 stage1 stage17 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstage17p6 stage1 stage17 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.63 l=20 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
Xstage17n7 stage1 stage17 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstage17p7 stage1 stage17 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.63 l=20 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
Xstage17n8 stage1 stage17 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstage17p8 stage1 stage17 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.63 l=20 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
Xstage17n9 stage1 stage17 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstage17p9 stage1 stage17 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.63 l=20 ad=0.1827 as=0.1827 pd=1.84 ps=1.84

* stop and done pull stage1 low
* Each is a stack of four regular-Vt nfets, weak enough that 0.3 V on its gate leaves the ring running
* and strong enough that 0.6 V holds stage1 low against stage17 at ff 70 C and 200 mV.
Xstop1 stage1 stop stop1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstop2 stop1 stop stop2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstop3 stop2 stop stop3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstop4 stop3 stop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdone1 stage1 done done1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdone2 done1 done done2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdone3 done2 done done3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdone4 done3 done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clock buffer
* Minimum-length nfets leak less at ss and pull harder at ff, so the buffer restores the levels the ring loses.
Xbuffern tap stage9 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbufferp tap stage9 vin vin sky130_fd_pr__pfet_01v8_lvt w=0.63 l=20 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
Xdrivern clk tap vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdriverp clk tap vin vin sky130_fd_pr__pfet_01v8_lvt w=1.26 l=20 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

.ends ring_osc
