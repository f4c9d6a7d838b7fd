* measured run, counted in oscillator cycles, with a hard limit on time points
setplot const
let cycles = 0
let capped = 0
stop after $&maxpoints
stop when v(xdut.xcore.clk) > $&vhalf
tran $steplimit 1000 0 $steplimit
while cycles < ncycles
  if length(time) >= maxpoints
    let capped = 1
    break
  end
  delete all
  stop after $&maxpoints
  stop when v(xdut.xcore.clk) < $&vhalf
  resume
  delete all
  stop after $&maxpoints
  stop when v(xdut.xcore.clk) > $&vhalf
  resume
  let cycles = cycles + 1
end
delete all
if capped = 1
  echo "time-point limit reached after $&cycles cycles"
end
