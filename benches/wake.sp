* MAETRIM wake: SLEEP released at every phase against CLK, at {vdd}
.param period_ns=10
.param phase=0.3
.include $ROOT/spice/power.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies as in the macro benches
vvdd vddsrc 0 pwl(0 0 {0.5*period_ns*1e-9} {vdd})
rvdd vddsrc vddboard 0.5
cvdd vddboard 0 100p
vidd vddboard vdd 0
vvret vretsrc 0 pwl(0 0 {0.5*period_ns*1e-9} {vret})
rvret vretsrc vret 2
cvret vret 0 100p

* CLK and SLEEP through kit buffers; SLEEP falls at phase of the period after the third edge
vclock sclock 0 pulse(0 {vdd} {period_ns*1e-9} 50p 50p {0.5*period_ns*1e-9-50p} {period_ns*1e-9})
xbclk clk sclock vdd 0 sg13g2_buf_2
vsleep ssleep 0 pwl(0 {vdd} {(3+phase)*period_ns*1e-9} {vdd} {(3+phase)*period_ns*1e-9+50p} 0)
xbsleep sleep ssleep vdd 0 sg13g2_buf_2

xdut sleep clk rst vdd vddp vdda vret 0 mt_powerctl

* loads: the periphery on VDDP, the array on VDDA, 17 clamps, 24 register resets and 32 isolation gates on RST
cvddp vddp 0 5p
cvdda vdda 0 0.6p
crst rst 0 60f

.option klu method=gear reltol=1e-4
.save v(clk) v(sleep) v(rst) v(vddp) v(supplymark) v(periodmark)
.tran 20p {9*period_ns*1e-9} 0 0.5n uic

* every coarse phase, then a fine sweep across the sampling edge
.control
let phases = vector(23)
let k = 0
while k < 10
  let phases[k] = 0.05 + 0.1*k
  let k = k + 1
end
while k < 23
  let phases[k] = -0.003 + 0.0005*(k - 10)
  let k = k + 1
end
let k = 0
while k < 23
  let value = phases[k]
  alterparam phase = $&value
  reset
  run
  let half = v(supplymark)[0]/2
  let period = v(periodmark)[0]*1e-9
  let tsleep = -1
  let trelease = -1
  let tedge = -1
  let vddprelease = -1
  meas tran tsleep when v(sleep)=half fall=1
  meas tran trelease when v(rst)=half fall=1
  meas tran tedge when v(clk)=half rise=3
  meas tran vddprelease find v(vddp) at=trelease
  echo "phase $&value sleep $&tsleep release $&trelease edge3 $&tedge period $&period vddp $&vddprelease half $&half" >> wake.txt
  let k = k + 1
end
.endc

vsupplymark supplymark 0 {vdd}
vperiodmark periodmark 0 {period_ns}
.end
