detector modes: power-up slopes, retry, dis and done

* Two copies of the detector see the same schedule except the power-up slope,
* 0.1 V/us for the first and 0.7 V/us for the second. After the first strobe at
* 1.2 V the store falls below the reset and rests there for 2.5 ms, since the
* reset takes about 2 ms at ss 0 C. It then rises at 0.1 V/ms for the second
* strobe. dis is raised at 0.95 V and held through a fall to 0.3 V and a rise
* back. done is raised at 0.95 V and held through a fall below the reset and a
* rise past the trip.
.param t1=12u t1f=1.714u

vsrc1 src1 0 pwl(0 0 {t1} 1.2 400u 1.2 465u 0.55 2465u 0.35 5000u 0.35 11000u 0.95 11065u 0.3 11500u 0.3
+ 12150u 0.95 12400u 0.95 12465u 0.55 14465u 0.35 17000u 0.35 17600u 0.95 18000u 0.95)
vsrc2 src2 0 pwl(0 0 {t1f} 1.2 400u 1.2 465u 0.55 2465u 0.35 5000u 0.35 11000u 0.95 11065u 0.3 11500u 0.3
+ 12150u 0.95 12400u 0.95 12465u 0.55 14465u 0.35 17000u 0.35 17600u 0.95 18000u 0.95)

* dis is taken from vcp, done from a 1.8 V converter supply
vdisctl disctl 0 pwl(0 0 10950u 0 10951u 1 12300u 1 12301u 0)
vdone done_src 0 pwl(0 0 12350u 0 12351u 1.8 17900u 1.8 17901u 0)

rsrc1 src1 vcp1 1k
xcstore1 vcp1 0 sky130_fd_pr__cap_mim_m3_1 w=245 l=245
bdis1 dis1_src 0 v=v(vcp1)*v(disctl)
rdis1 dis1_src dis1 10k
rdone1 done_src done1 10k
xslow vcp1 0 dis1 done1 stop1 strobe1 det_strobe
xcgate1 strobe1 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xstopload1 0 stop1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwstop1 stop1 0 20f
cwstrobe1 strobe1 0 30f

rsrc2 src2 vcp2 1k
xcstore2 vcp2 0 sky130_fd_pr__cap_mim_m3_1 w=245 l=245
bdis2 dis2_src 0 v=v(vcp2)*v(disctl)
rdis2 dis2_src dis2 10k
rdone2 done_src done2 10k
xfast vcp2 0 dis2 done2 stop2 strobe2 det_strobe
xcgate2 strobe2 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xstopload2 0 stop2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwstop2 stop2 0 20f
cwstrobe2 strobe2 0 30f

ehalf1 half1 0 vcp1 0 0.5
ehalf2 half2 0 vcp2 0 0.5

* strobe counters: a strobe 20 mV above half of vcp clocks a three-bit ripple counter
bhigh1 high1 0 v=v(strobe1)-0.5*v(vcp1)-0.02
bhigh2 high2 0 v=v(strobe2)-0.5*v(vcp2)-0.02
aclock [high1 high2] [clk1 clk2] sense
.model sense adc_bridge(in_low=0 in_high=0)
apull one pullup
.model pullup d_pullup
acount10 one clk1 null null q10 qb10 toggle
acount11 one qb10 null null q11 qb11 toggle
acount12 one qb11 null null q12 qb12 toggle
acount20 one clk2 null null q20 qb20 toggle
acount21 one qb20 null null q21 qb21 toggle
acount22 one qb21 null null q22 qb22 toggle
.model toggle d_tff(ic=0)
abits [q10 q11 q12 q20 q21 q22] [b10 b11 b12 b20 b21 b22] level
.model level dac_bridge(out_low=0 out_high=1)
bcount1 count1 0 v=v(b10)+2*v(b11)+4*v(b12)
bcount2 count2 0 v=v(b20)+2*v(b21)+4*v(b22)

* vcp while a strobe is high, and 5 V otherwise or before vcp is up
bfire1 fire1 0 v=(v(vcp1)>0.2 && v(strobe1)>0.5*v(vcp1)) ? v(vcp1) : 5
bfire2 fire2 0 v=(v(vcp2)>0.2 && v(strobe2)>0.5*v(vcp2)) ? v(vcp2) : 5

.option vntol=10u
.tran 5u 18000u
.save v(vcp1) v(vcp2) v(strobe1) v(strobe2) v(half1) v(half2) v(stop1) v(stop2) v(count1) v(count2) v(fire1) v(fire2)

.control
run
foreach case 1 2
  if $case = 1
    set tag = ""
  else
    set tag = "_fast"
  end
  * a failed measure would keep the other copy's value, so start clean
  unlet n0 n1 n2 n4 n5 n6 first second with_dis with_done first_v trip2
  unlet up1 up2 up3 up4 low1 low2 low3 low4 lows stop_low fire_low

  meas tran n0 find v(count$case) at=1u
  meas tran n1 find v(count$case) at=5000u
  meas tran n2 find v(count$case) at=10950u
  meas tran n4 find v(count$case) at=12300u
  meas tran n5 find v(count$case) at=12350u
  meas tran n6 find v(count$case) at=17900u
  let first = floor(n1-n0+0.5)
  let second = floor(n2-n1+0.5)
  let with_dis = floor(n4-n2+0.5)
  let with_done = floor(n6-n5+0.5)
  echo "strobes_first$tag = $&first"
  echo "strobes_second$tag = $&second"
  echo "dis_strobes$tag = $&with_dis"
  echo "done_strobes$tag = $&with_done"

  meas tran first_v find v(vcp$case) when v(strobe$case)=v(half$case) rise=1 td=1u
  echo "fire1_v$tag = $&first_v"
  meas tran trip2 find v(vcp$case) when v(strobe$case)=v(half$case) rise=1 td=5000u
  echo "trip2_v$tag = $&trip2"

  * stop while vcp is still below 0.55 V on each rise
  meas tran up1 when v(vcp$case)=0.55 rise=1
  meas tran up2 when v(vcp$case)=0.55 rise=1 td=5000u
  meas tran up3 when v(vcp$case)=0.55 rise=1 td=11500u
  meas tran up4 when v(vcp$case)=0.55 rise=1 td=17000u
  meas tran low1 max v(stop$case) from=0 to=$&up1
  meas tran low2 max v(stop$case) from=5000u to=$&up2
  meas tran low3 max v(stop$case) from=11500u to=$&up3
  meas tran low4 max v(stop$case) from=17000u to=$&up4
  compose lows values $&low1 $&low2 $&low3 $&low4
  let stop_low = vecmax(lows)
  echo "stop_low_max_v$tag = $&stop_low"

  * lowest vcp at any strobe, printed only where there was one
  meas tran fire_low min v(fire$case)
  if n6 - n0 > 0.5
    echo "fire_min_v$tag = $&fire_low"
  end
end
.endc

.end
