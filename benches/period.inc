* oscillator period from a first, coarse run, so that the measured run can use
* a step of a thirtieth of a cycle at any corner
* delete all also drops the save list, and a new run without one saves every
* node, so the deck's list in savelist is given again before each run
setplot const
save $savelist
let firstpoints = 20000
if maxpoints < firstpoints
  let firstpoints = maxpoints
end
stop after $&firstpoints
stop when v(xdut.xcore.clk) > $&vhalf
tran 10u 100 0 10m
let rises = 1
while rises < 4
  if length(time) >= firstpoints
    break
  end
  delete all
  stop after $&firstpoints
  stop when v(xdut.xcore.clk) < $&vhalf
  resume
  delete all
  stop after $&firstpoints
  stop when v(xdut.xcore.clk) > $&vhalf
  resume
  let rises = rises + 1
end
delete all
save $savelist
let pa = -1
let pb = -1
meas tran pa when v(xdut.xcore.clk)=$&vhalf rise=3
meas tran pb when v(xdut.xcore.clk)=$&vhalf rise=4
let tmax = (pb - pa) / 30
if pa < 0 or pb <= pa
  let tmax = -1
  echo "no oscillator period found in the first run"
end
set steplimit = "$&tmax"
