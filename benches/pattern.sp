* MAETRIM pattern: checkerboard, sleep and wake, read back, inverse, at {period_ns} and {vdd}
.param period_ns=10
.include $ROOT/benches/macro_io.inc
.include $ROOT/build/stimulus/pattern.inc

.option klu
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.vddp) v(xdut.vdda) v(vret) i(vvdd) i(vvret) v(sleep) v(periodmark) v(supplymark)
.tran 20p {stop_cycles*period_ns*1e-9} uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata pattern.dat v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.vddp) v(xdut.vdda) v(vret) i(vvdd) i(vvret) v(sleep) v(periodmark) v(supplymark)
.endc
.end
