* MAETRIM access: clock to the slowest Q bit, every bit toggling, at {vdd}
.param period_ns=10
.include $ROOT/benches/macro_io.inc
.include $ROOT/build/stimulus/access.inc

* KLU for speed; gear and a tight reltol carry the power-up of hundreds of latches
.option klu method=gear reltol=1e-4
.save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(periodmark) v(supplymark)
.tran 100p {stop_cycles*period_ns*1e-9} 0 1n uic

* the stimulus include runs the transient; this block writes the waveforms after it
.control
set wr_singlescale
set wr_vecnames
wrdata access.dat v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(periodmark) v(supplymark)
.endc
.end
