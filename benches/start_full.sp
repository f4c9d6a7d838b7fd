chugstart full start from 0 V into the converter switch, for records outside CI
.include ../cells/chugstart.spice
.csparam vhalf = {vdd/2}
.csparam maxpoints = 400000

* generator behind 4 ohm, 1 uF at vin
vgen gen 0 pwl 0 0 1u {vdd}
rgen gen vin 4
cin vin 0 1u

xdut vin 0 vcp strobe 0 0 chugstart

* converter stage: coil of Q 20 at 100 kHz, switch, 2 pF on its gate
lcoil vin lx 220u
rcoil lx drain 6.9
xswitch drain strobe 0 0 sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6
cgate strobe 0 2p
* the rest of the converter at the switch drain: its off diode, pad and bleed
* the bleed damps the coil's 5 MHz ring, which otherwise forces 10 ns steps
* after every clock edge and costs more than the whole pump
cdrain drain 0 5p
rdrain drain 0 100k

* the strobe edge and the kick are crossed in one step unless breakpoints come
* often, so an oscillator that runs only while the strobe is high sets one every 10 ns
epace pace_in 0 strobe 0 1
apace pace_in pace_out pacer
.model pacer square(cntl_array=[0 0.2 0.3 2] freq_array=[1 1 50meg 50meg] out_low=0 out_high=1 rise_time=1n fall_time=1n)
rpace pace_out 0 1k

* as in the detector bench, the detector near 0 V of V_CP needs a 10 uV node
* tolerance and 1e15 ohm from every node to ground to avoid sub-ns steps
.option vntol=10u rshunt=1e15

.control
set savelist = ( v(vcp) v(strobe) v(drain) v(xdut.xcore.xlin.p18) v(xdut.xcore.clk) )
.include period.inc
setplot const
stop after $&maxpoints
stop when v(strobe) > 0.3
tran $steplimit 1000 0 $steplimit
let last = length(time) - 1
if v(strobe)[last] > 0.3
  * run on past the strobe and the kick, and long enough to see V_CP settle
  let tfire = time[last]
  let tend = 1.1 * tfire + 100e-6
  delete all
  stop after $&maxpoints
  stop when time > $&tend
  resume
  meas tran t_rise when v(strobe)=0.3 rise=1
  meas tran t_fall when v(strobe)=0.3 fall=1
  meas tran vcp_fire_v find v(vcp) at=t_rise
  let width = (t_fall - t_rise) * 1e6
  echo "width_us = $&width"
  let tkick = t_fall + 50e-6
  * the kick peaks within 20 ns of the strobe's fall, closer than the times a
  * measure takes as bounds resolve, so the window opens at the strobe's rise,
  * where the switch still holds the drain near 0 V
  meas tran kick_v max v(drain) from=t_rise to=$&tkick
  meas tran vcp_max_v max v(vcp)
  meas tran vlast_max_v max v(xdut.xcore.xlin.p18)
  let tfire_ms = t_rise * 1e3
  echo "t_fire_ms = $&tfire_ms"
  wrdata start_full.txt v(vcp) v(strobe) v(drain)
else
  let tlast = time[last]
  let vlast = v(vcp)[last]
  echo "full start: no strobe by $&tlast s ($&last time points), V_CP at $&vlast V"
end
.endc
.end
