* MAETRIM pattern: checkerboard written and read, inverse written, sleep and wake, inverse read back, a gauge reading, at {period_ns} and {vdd}
.param period_ns=10
.include $ROOT/benches/macro_io.inc
.include $ROOT/build/stimulus/pattern.inc

* KLU for speed, gear through the supply ramp and the power-up sleep. At reltol 1e-4 the sf runs at 0.90 and
* 1.08 V stopped there on 'timestep too small' at node vddboard, so the ramp takes 3e-5. The stimulus include
* moves to 1e-4 for the first wake and switches the solver for the accesses and every later sleep and wake.
.option klu method=gear reltol=3e-5
.save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.vddp) v(xdut.vdda) v(vret) i(vidd) i(viret) v(sleep) v(periodmark) v(supplymark)
+ v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(g7) v(g8) v(g9) v(g10) v(g11) v(g12) v(g13) v(g14) v(g15)
* The stimulus include sets the step and its ceiling: 1 ns throughout, lifted in a quiet sleep at the end of a run.
.tran {tran_step} {stop_cycles*period_ns*1e-9} 0 {tran_ceiling} uic

* the stimulus include runs the transient; this block writes the waveforms after it
.control
set wr_singlescale
set wr_vecnames
wrdata pattern.dat v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xdut.vddp) v(xdut.vdda) v(vret) i(vidd) i(viret) v(sleep) v(periodmark) v(supplymark) v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(g7) v(g8) v(g9) v(g10) v(g11) v(g12) v(g13) v(g14) v(g15)
.endc
.end
