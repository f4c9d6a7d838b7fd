.subckt det_strobe vcp vss dis done stop strobe

* reference, a stack of two equal nfet diodes that sits near 0.45 of vcp
* long devices are chains of l=20 segments, because w=0.42 at l=20 fails the model check at ss
* (negative pclm), so the nfets are w=0.5
xrefsw reftop dis vcp vcp sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off with dis, drop under 1 mV
xrefhi0 reftop reftop refhi_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrefhi1 refhi_1 reftop refhi_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrefhi2 refhi_2 reftop refhi_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrefhi3 refhi_3 reftop refhi_4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrefhi4 refhi_4 reftop refhi_5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrefhi5 refhi_5 reftop refhi_6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrefhi6 refhi_6 reftop refhi_7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrefhi7 refhi_7 reftop ref vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ eight in series, equal to xreflo
xreflo0 ref ref reflo_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreflo1 reflo_1 ref reflo_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreflo2 reflo_2 ref reflo_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreflo3 reflo_3 ref reflo_4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreflo4 reflo_4 ref reflo_5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreflo5 reflo_5 ref reflo_6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreflo6 reflo_6 ref reflo_7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreflo7 reflo_7 ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 7 pA at vcp 0.75 V, tt
xrefoff ref dis vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
* the stack takes seconds to settle at ss 0 C, so a capacitive divider holds ref near 0.45 of vcp on
* every ramp and the stack only trims it. The gate load of ref is about 400 fF.
xcref vcp ref sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ 650 fF
xcrefbot ref vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 390 fF

* trip comparator
xtrippu0 vcp vss trippu_1 vcp sky130_fd_pr__pfet_01v8_hvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrippu1 trippu_1 vss trip vcp sky130_fd_pr__pfet_01v8_hvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ hvt, sets the trip
xtrippd0 trip ref trippd_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrippd1 trippd_1 ref trippd_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrippd2 trippd_2 ref trippd_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrippd3 trippd_3 ref trippd_4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrippd4 trippd_4 ref trippd_5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrippd5 trippd_5 ref trippd_6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrippd6 trippd_6 ref trippd_7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrippd7 trippd_7 ref trippd_8 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrippd8 trippd_8 ref trippd_9 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrippd9 trippd_9 ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ ten in series, ratio to xtrippu puts the trip near 0.75 V, tt
xhystsw trip trip_n trippd_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ shorts the top of xtrippd until the trip
* the pfet drain junction couples trip to vcp, so this load keeps it low on a 0.7 V/us ramp
xctrip trip vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 20 fF
xtripinvp trip_n trip vcp vcp sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: the trip node crosses slowly, and the crowbar would outdraw the pump at tt
xtripinvn trip_n trip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: its leakage at ff 70 C held trip_n low against the long pfet
xtripbufp tripped trip_n vcp vcp sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtripbufn tripped trip_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
* the arm latch is set from the same buffered copy that the fire latch reads, so a
* trip_n still rising at power-up cannot arm the detector while tripped reads high
xtripnbufp tripped_n tripped vcp vcp sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtripnbufn tripped_n tripped vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* reset comparator
* its sink is a wider copy of the reference stack, switched on by fire. A mirror of ref carries
* only femtoamperes near 0.45 V at ss 0 C, and this copy would cost 5 nA of standby if left on.
xlowpu low vss vcp vcp sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sets the reset near 0.47 V, tt
xlowpd low fire lowtail vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switched stack, upper
xlowtail lowtail lowtail vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switched stack, lower
xlowinvp0 below_s low vcp vcp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two in series for leakage
xlowinvp1 below low below_s vcp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt to pull up at 0.4 V, ss
xlowinvn below low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak
xtripclr trip below vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the trip node on reset

* arm latch, set while the trip comparator reads low
xarmp0 arm_s0 dis vcp vcp sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
xarmp1 arm_s1 below arm_s0 vcp sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
xarmp2 arm arm_n arm_s1 vcp sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
xarmn0 arm dis vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xarmn1 arm below vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xarmn2 arm arm_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xarmp3 arm_s2 tripped_n vcp vcp sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xarmp4 arm_n arm arm_s2 vcp sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xarmn3 arm_n tripped_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xarmn4 arm_n arm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xcarm arm vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF, powers up unarmed
xcarmn vcp arm_n sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF, powers up unarmed

* fire latch, set by a trip while armed
xfirep0 fire_s0 dis vcp vcp sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
xfirep1 fire_s1 below fire_s0 vcp sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
xfirep2 fire fire_n fire_s1 vcp sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series
xfiren0 fire dis vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xfiren1 fire below vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets at 0.4 V, ss
xfiren2 fire fire_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xfirep3 fire_s2 tripped vcp vcp sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xfirep4 fire_s2 arm vcp vcp sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xfirep5 fire_n fire fire_s2 vcp sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xfiren3 fire_n tripped fire_s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two in series
xfiren4 fire_s3 arm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two in series
xfiren5 fire_n fire vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xcfire fire vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 18 fF, powers up unfired
xcfiren vcp fire_n sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF, powers up unfired

* stop driver
xstopinvp stop_n fire vcp vcp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt to pull up at 0.4 V, ss
xstopinvn stop_n fire vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xstopp stop stop_n vcp vcp sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one ring gate and wire
xstopn stop stop_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds stop low
xstopclr stop below vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drops stop at once on reset
xcstopn vcp stop_n sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF, keeps stop low on a fast ramp
xcstop stop vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF, keeps stop low on a fast ramp

* pulse timer, 10 us at tt
xtimerpre timer fire vcp vcp sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xctimer vcp timer sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 1.35 pF
xtimerhi timer fire timer_s vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 30 nA at vcp 0.75 V, tt
xtimerlo timer_s fire vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ w=0.42 has no operating point at ss 0 C
xlatep late timer vcp vcp sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ threshold near 0.4 of vcp
xlaten late timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ threshold near 0.4 of vcp
xtimerfb timer late timer_fb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ snaps the timer once late
xtimerfbsw timer_fb fire vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback only while fired
xlatebufp late_n late vcp vcp sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xlatebufn late_n late vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast fall

* strobe predriver, low while fired and not late
* the pull-ups are long, since an lvt pfet at l=0.35 leaks 0.1 uA/um at ff 70 C, as much as
* a regular-Vt pull-down sinks with 0.6 V of gate. drive_n stays below 3 mV while fired,
* down to V_CP = 0.5 V at every corner.
xdrivep0 drive_n fire vcp vcp sky130_fd_pr__pfet_01v8_lvt w=1 l=0.7 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds drive_n high while unfired
xdrivep1 drive_n late_n vcp vcp sky130_fd_pr__pfet_01v8_lvt w=4 l=0.7 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ends the strobe, 1.3 uA at 0.6 V, ss 0 C
xdriven0 drive_n fire drive_s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regular-Vt, off in standby
xdriven1 drive_s late_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, on in standby

* strobe output, held low by done
xoutp0 out_s done vcp vcp sky130_fd_pr__pfet_01v8 w=20 l=0.2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2 pF to vcp in 1 us, l=0.2 for leakage
xoutp1 strobe drive_n out_s vcp sky130_fd_pr__pfet_01v8 w=20 l=0.2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2 pF to vcp in 1 us, l=0.2 for leakage
xoutn0 strobe drive_n vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 2 pF fall in 150 ns at V_CP = 0.6 V, ss 0 C
xoutn1 strobe done vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds strobe low

.ends
