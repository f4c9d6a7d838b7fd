chugstart rise of V_CP over the first 200 oscillator cycles into 10 pF
.include ../cells/chugstart.spice
.csparam vhalf = {vdd/2}
.csparam ncycles = 200
.csparam maxpoints = 2000000

* generator behind 4 ohm, 1 uF at vin, step from 0 V
vgen gen 0 pwl 0 0 1u {vdd}
rgen gen vin 4
cin vin 0 1u

xdut vin 0 0 0 vcp chugstart_core
xstore vcp 0 sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7

.save v(vcp) v(xdut.clk)
.tran 1u 100

.control
* count oscillator cycles, with a hard limit on time points
let cycles = 0
let capped = 0
stop after $&maxpoints
stop when v(xdut.clk) > $&vhalf
run
while cycles < ncycles
  let last = length(time) - 1
  if last >= maxpoints - 1
    let capped = 1
    break
  end
  if time[last] >= 99
    let capped = 1
    break
  end
  delete all
  stop after $&maxpoints
  stop when v(xdut.clk) < $&vhalf
  resume
  delete all
  stop after $&maxpoints
  stop when v(xdut.clk) > $&vhalf
  resume
  let cycles = cycles + 1
end
if capped = 0
  meas tran t_end when v(xdut.clk)=$&vhalf rise=$&ncycles
  meas tran v_end find v(vcp) at=t_end
  let rise_mv = v_end * 1000
  echo "rise_mv = $&rise_mv"
  let points = length(time)
  echo "time_points = $&points"
else
  echo "rise: stopped at the time-point limit after $&cycles cycles"
end
.endc
.end
