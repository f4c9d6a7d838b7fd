chugstart pump load line with the detector disabled
.include ../cells/chugstart.spice
.csparam vhalf = {vdd/2}
.csparam ncycles = 100
.csparam window = 40
.csparam maxpoints = 20000
.param vhold = 0.6

* generator behind 4 ohm, 1 uF at vin
vgen gen 0 pwl 0 0 1u {vdd}
rgen gen vin 4
cin vin 0 1u

* dis tied to vcp turns the detector off
xdut vin 0 vcp strobe vcp 0 chugstart
cgate strobe 0 2p

* store held through 1 Mohm
rhold vcp hold 1meg
vhold hold 0 {vhold}
* pump stage outputs on the loaded line from vin to one diode above the held level
.ic v(vcp)={vhold}
+ v(xdut.xcore.xcc.p1)={vdd + 1*(vhold + 0.2 - vdd)/18}
+ v(xdut.xcore.xcc.p2)={vdd + 2*(vhold + 0.2 - vdd)/18}
+ v(xdut.xcore.xcc.p3)={vdd + 3*(vhold + 0.2 - vdd)/18}
+ v(xdut.xcore.xcc.p4)={vdd + 4*(vhold + 0.2 - vdd)/18}
+ v(xdut.xcore.xcc.p5)={vdd + 5*(vhold + 0.2 - vdd)/18}
+ v(xdut.xcore.p6)={vdd + 6*(vhold + 0.2 - vdd)/18}
+ v(xdut.xcore.xlin.p7)={vdd + 7*(vhold + 0.2 - vdd)/18}
+ v(xdut.xcore.xlin.p8)={vdd + 8*(vhold + 0.2 - vdd)/18}
+ v(xdut.xcore.xlin.p9)={vdd + 9*(vhold + 0.2 - vdd)/18}
+ v(xdut.xcore.xlin.p10)={vdd + 10*(vhold + 0.2 - vdd)/18}
+ v(xdut.xcore.xlin.p11)={vdd + 11*(vhold + 0.2 - vdd)/18}
+ v(xdut.xcore.xlin.p12)={vdd + 12*(vhold + 0.2 - vdd)/18}
+ v(xdut.xcore.xlin.p13)={vdd + 13*(vhold + 0.2 - vdd)/18}
+ v(xdut.xcore.xlin.p14)={vdd + 14*(vhold + 0.2 - vdd)/18}
+ v(xdut.xcore.xlin.p15)={vdd + 15*(vhold + 0.2 - vdd)/18}
+ v(xdut.xcore.xlin.p16)={vdd + 16*(vhold + 0.2 - vdd)/18}
+ v(xdut.xcore.xlin.p17)={vdd + 17*(vhold + 0.2 - vdd)/18}
+ v(xdut.xcore.xlin.p18)={vdd + 18*(vhold + 0.2 - vdd)/18}

.control
set savelist = ( v(vcp) v(xdut.xcore.clk) i(vhold) i(vgen) v(xdut.xcore.xcc.p1) v(xdut.xcore.xcc.p2) )
set savelist = ( $savelist v(xdut.xcore.xcc.p3) v(xdut.xcore.xcc.p4) v(xdut.xcore.xcc.p5) v(xdut.xcore.p6) v(xdut.xcore.xlin.p7) v(xdut.xcore.xlin.p8) )
set savelist = ( $savelist v(xdut.xcore.xlin.p9) v(xdut.xcore.xlin.p10) v(xdut.xcore.xlin.p11) v(xdut.xcore.xlin.p12) v(xdut.xcore.xlin.p13) v(xdut.xcore.xlin.p14) )
set savelist = ( $savelist v(xdut.xcore.xlin.p15) v(xdut.xcore.xlin.p16) v(xdut.xcore.xlin.p17) v(xdut.xcore.xlin.p18) v(xdut.xcore.xcc.xs1.x) v(xdut.xcore.xcc.xs1.y) )
set savelist = ( $savelist v(xdut.xcore.xcc.xs2.x) v(xdut.xcore.xcc.xs2.y) v(xdut.xcore.xcc.xs3.x) v(xdut.xcore.xcc.xs3.y) v(xdut.xcore.xcc.xs4.x) v(xdut.xcore.xcc.xs4.y) )
set savelist = ( $savelist v(xdut.xcore.xcc.xs5.x) v(xdut.xcore.xcc.xs5.y) v(xdut.xcore.xcc.xs6.x) v(xdut.xcore.xcc.xs6.y) v(xdut.xcore.xlin.xs7.x) v(xdut.xcore.xlin.xs7.y) )
set savelist = ( $savelist v(xdut.xcore.xlin.xs8.x) v(xdut.xcore.xlin.xs8.y) v(xdut.xcore.xlin.xs9.x) v(xdut.xcore.xlin.xs9.y) v(xdut.xcore.xlin.xs10.x) v(xdut.xcore.xlin.xs10.y) )
set savelist = ( $savelist v(xdut.xcore.xlin.xs11.x) v(xdut.xcore.xlin.xs11.y) v(xdut.xcore.xlin.xs12.x) v(xdut.xcore.xlin.xs12.y) v(xdut.xcore.xlin.xs13.x) v(xdut.xcore.xlin.xs13.y) )
set savelist = ( $savelist v(xdut.xcore.xlin.xs14.x) v(xdut.xcore.xlin.xs14.y) v(xdut.xcore.xlin.xs15.x) v(xdut.xcore.xlin.xs15.y) v(xdut.xcore.xlin.xs16.x) v(xdut.xcore.xlin.xs16.y) )
set savelist = ( $savelist v(xdut.xcore.xlin.xs17.x) v(xdut.xcore.xlin.xs17.y) v(xdut.xcore.xlin.xs18.x) v(xdut.xcore.xlin.xs18.y) )
set heldpoint = 0
foreach point lo hi
  if $heldpoint = 1
    alterparam vhold = 1.1
    reset
  end
  let next = $heldpoint + 1
  set heldpoint = "$&next"

  .include period.inc
  .include cycles.inc
  if capped = 1
    break
  end

  * window: the last cycles of the run, whole cycles only
  let first = ncycles - window
  let firstnext = first + 1
  let secondlast = ncycles - 1
  * a measure that finds nothing keeps an older value, so each starts from -1
  let t0 = -1
  let t1 = -1
  let t2 = -1
  let t3 = -1
  meas tran t0 when v(xdut.xcore.clk)=$&vhalf rise=$&first
  meas tran t1 when v(xdut.xcore.clk)=$&vhalf rise=$&firstnext
  meas tran t2 when v(xdut.xcore.clk)=$&vhalf rise=$&secondlast
  meas tran t3 when v(xdut.xcore.clk)=$&vhalf rise=$&ncycles
  if t0 < 0 or t1 < 0 or t2 < 0 or t3 < 0
    echo "pump: the window's cycles were not found at the $point point"
    break
  end
  let span = (t2 + t3 - t0 - t1) / 2
  meas tran iout avg i(vhold) from=$&t0 to=$&t3
  meas tran igen avg i(vgen) from=$&t0 to=$&t3
  meas tran vstore avg v(vcp) from=$&t0 to=$&t3
  meas tran vtop avg v(xdut.xcore.xlin.p18) from=$&t0 to=$&t3
  echo "vhold_$point = $&vstore"
  echo "iout_$point = $&iout"
  if $heldpoint = 1
    let diode_mv = (vtop - vstore) * 1000
    echo "diode_mv = $&diode_mv"
    let i_in_ua = -igen * 1e6
    echo "i_in_ua = $&i_in_ua"

    * weakest on-state gate drive: a latch stage's switches see the branch difference
    set stages = ( xdut.xcore.xcc.xs1 xdut.xcore.xcc.xs2 xdut.xcore.xcc.xs3 xdut.xcore.xcc.xs4 xdut.xcore.xcc.xs5 xdut.xcore.xcc.xs6 xdut.xcore.xlin.xs7 xdut.xcore.xlin.xs8 xdut.xcore.xlin.xs9 xdut.xcore.xlin.xs10 xdut.xcore.xlin.xs11 xdut.xcore.xlin.xs12 xdut.xcore.xlin.xs13 xdut.xcore.xlin.xs14 xdut.xcore.xlin.xs15 xdut.xcore.xlin.xs16 xdut.xcore.xlin.xs17 xdut.xcore.xlin.xs18 )
    * a failed measure keeps its old value, so each starts from an impossible 1 kV
    let weakest = 10
    let missed = 0
    foreach stage $stages
      let branches = v({$stage}.x) - v({$stage}.y)
      let up = 1000
      let down = -1000
      meas tran up max branches from=$&t0 to=$&t3
      meas tran down min branches from=$&t0 to=$&t3
      if up > 999 or down < -999
        let missed = 1
      end
      if up < weakest
        let weakest = up
      end
      if -down < weakest
        let weakest = -down
      end
    end
    if missed = 1
      echo "pump: a stage's branch swing was not found at the $point point"
    else
      let gate_drive_mv = weakest * 1000
      echo "gate_drive_mv = $&gate_drive_mv"
    end

  else
    let i_11_na = iout * 1e9
    echo "i_11_na = $&i_11_na"
  end
  meas tran first1 avg v(xdut.xcore.xcc.p1) from=$&t0 to=$&t1
  meas tran last1 avg v(xdut.xcore.xcc.p1) from=$&t2 to=$&t3
  let drift = (last1 - first1) / span
  echo "drift01_$point = $&drift"
  meas tran first2 avg v(xdut.xcore.xcc.p2) from=$&t0 to=$&t1
  meas tran last2 avg v(xdut.xcore.xcc.p2) from=$&t2 to=$&t3
  let drift = (last2 - first2) / span
  echo "drift02_$point = $&drift"
  meas tran first3 avg v(xdut.xcore.xcc.p3) from=$&t0 to=$&t1
  meas tran last3 avg v(xdut.xcore.xcc.p3) from=$&t2 to=$&t3
  let drift = (last3 - first3) / span
  echo "drift03_$point = $&drift"
  meas tran first4 avg v(xdut.xcore.xcc.p4) from=$&t0 to=$&t1
  meas tran last4 avg v(xdut.xcore.xcc.p4) from=$&t2 to=$&t3
  let drift = (last4 - first4) / span
  echo "drift04_$point = $&drift"
  meas tran first5 avg v(xdut.xcore.xcc.p5) from=$&t0 to=$&t1
  meas tran last5 avg v(xdut.xcore.xcc.p5) from=$&t2 to=$&t3
  let drift = (last5 - first5) / span
  echo "drift05_$point = $&drift"
  meas tran first6 avg v(xdut.xcore.p6) from=$&t0 to=$&t1
  meas tran last6 avg v(xdut.xcore.p6) from=$&t2 to=$&t3
  let drift = (last6 - first6) / span
  echo "drift06_$point = $&drift"
  meas tran first7 avg v(xdut.xcore.xlin.p7) from=$&t0 to=$&t1
  meas tran last7 avg v(xdut.xcore.xlin.p7) from=$&t2 to=$&t3
  let drift = (last7 - first7) / span
  echo "drift07_$point = $&drift"
  meas tran first8 avg v(xdut.xcore.xlin.p8) from=$&t0 to=$&t1
  meas tran last8 avg v(xdut.xcore.xlin.p8) from=$&t2 to=$&t3
  let drift = (last8 - first8) / span
  echo "drift08_$point = $&drift"
  meas tran first9 avg v(xdut.xcore.xlin.p9) from=$&t0 to=$&t1
  meas tran last9 avg v(xdut.xcore.xlin.p9) from=$&t2 to=$&t3
  let drift = (last9 - first9) / span
  echo "drift09_$point = $&drift"
  meas tran first10 avg v(xdut.xcore.xlin.p10) from=$&t0 to=$&t1
  meas tran last10 avg v(xdut.xcore.xlin.p10) from=$&t2 to=$&t3
  let drift = (last10 - first10) / span
  echo "drift10_$point = $&drift"
  meas tran first11 avg v(xdut.xcore.xlin.p11) from=$&t0 to=$&t1
  meas tran last11 avg v(xdut.xcore.xlin.p11) from=$&t2 to=$&t3
  let drift = (last11 - first11) / span
  echo "drift11_$point = $&drift"
  meas tran first12 avg v(xdut.xcore.xlin.p12) from=$&t0 to=$&t1
  meas tran last12 avg v(xdut.xcore.xlin.p12) from=$&t2 to=$&t3
  let drift = (last12 - first12) / span
  echo "drift12_$point = $&drift"
  meas tran first13 avg v(xdut.xcore.xlin.p13) from=$&t0 to=$&t1
  meas tran last13 avg v(xdut.xcore.xlin.p13) from=$&t2 to=$&t3
  let drift = (last13 - first13) / span
  echo "drift13_$point = $&drift"
  meas tran first14 avg v(xdut.xcore.xlin.p14) from=$&t0 to=$&t1
  meas tran last14 avg v(xdut.xcore.xlin.p14) from=$&t2 to=$&t3
  let drift = (last14 - first14) / span
  echo "drift14_$point = $&drift"
  meas tran first15 avg v(xdut.xcore.xlin.p15) from=$&t0 to=$&t1
  meas tran last15 avg v(xdut.xcore.xlin.p15) from=$&t2 to=$&t3
  let drift = (last15 - first15) / span
  echo "drift15_$point = $&drift"
  meas tran first16 avg v(xdut.xcore.xlin.p16) from=$&t0 to=$&t1
  meas tran last16 avg v(xdut.xcore.xlin.p16) from=$&t2 to=$&t3
  let drift = (last16 - first16) / span
  echo "drift16_$point = $&drift"
  meas tran first17 avg v(xdut.xcore.xlin.p17) from=$&t0 to=$&t1
  meas tran last17 avg v(xdut.xcore.xlin.p17) from=$&t2 to=$&t3
  let drift = (last17 - first17) / span
  echo "drift17_$point = $&drift"
  meas tran first18 avg v(xdut.xcore.xlin.p18) from=$&t0 to=$&t1
  meas tran last18 avg v(xdut.xcore.xlin.p18) from=$&t2 to=$&t3
  let drift = (last18 - first18) / span
  echo "drift18_$point = $&drift"
end
echo "ladder_cap = 10e-12"
.endc
.end
