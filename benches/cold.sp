chugstart cold start from 0 V into 10 pF with the detector on
.include ../cells/chugstart.spice
.csparam vhalf = {vdd/2}
.csparam maxpoints = 40000
* the run ends when V_CP rises less than this in a chunk of 150 cycles
.csparam stall = 1m

* the macro with a 10 pF store in place of C_CP, so the start fits a run
.subckt cold_fixture vin vss vcp strobe
xcore vin vss stop vss vcp chugstart_core
xdet vcp vss vss vss stop strobe det_strobe
xstore vcp vss sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
cwvcp vcp vss 100f
cwstop stop vss 20f
cwstrobe strobe vss 30f
.ends

* generator behind 4 ohm, 1 uF at vin, step from 0 V
vgen gen 0 pwl 0 0 1u {vdd}
rgen gen vin 4
cin vin 0 1u

xdut vin 0 vcp strobe cold_fixture
cgate strobe 0 2p

* as in the detector bench, the detector near 0 V of V_CP needs a 10 uV node
* tolerance and 1e15 ohm from every node to ground to avoid sub-ns steps
.option vntol=10u rshunt=1e15

.control
set savelist = ( v(vcp) v(strobe) v(xdut.stop) v(xdut.xcore.clk) )
.include period.inc

* run in chunks of 150 cycles, a step being a thirtieth of a cycle, until the
* strobe, the point limit, or a stall
setplot const
let chunk = 4500 * $steplimit
let tnext = chunk
stop after $&maxpoints
stop when v(strobe) > 0.3
stop when time > $&tnext
tran $steplimit 1000 0 $steplimit
let vlast = 0
let running = 1
while running
  let last = length(time) - 1
  let vnow = v(vcp)[last]
  if v(strobe)[last] > 0.3
    let running = 0
  else
    if last >= maxpoints - 1
      let running = 0
    else
      if vnow - vlast < stall
        let running = 0
      else
        let vlast = vnow
        let tnext = time[last] + chunk
        delete all
        stop after $&maxpoints
        stop when v(strobe) > 0.3
        stop when time > $&tnext
        resume
      end
    end
  end
end

let last = length(time) - 1
if v(strobe)[last] > 0.3
  meas tran t_rise when v(strobe)=0.3 rise=1
  meas tran vcp_fire_v find v(vcp) at=t_rise
  let before = t_rise * 0.99
  meas tran stop_max_v max v(xdut.stop) from=0 to=$&before
  let tfire_ms = t_rise * 1e3
  echo "t_fire_ms = $&tfire_ms"
  echo "time_points = $&last"
else
  let tlast = time[last]
  let vrise = vnow - vlast
  echo "cold start: no strobe by $&tlast s ($&last time points), V_CP at $&vnow V, $&vrise V in the last 150 cycles"
end
.endc
.end
