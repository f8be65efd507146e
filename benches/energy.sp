* MAETRIM read energy: alternating words, every Q bit toggling, gauge off, at {vdd}
.param period_ns=10
.include $ROOT/benches/macro_io.inc
.include $ROOT/build/stimulus/energy.inc

* KLU for speed; gear and a tight reltol carry the power-up of hundreds of latches
.option klu method=gear reltol=1e-4
.save i(vidd) v(vddsrc) v(q0) v(q15) v(periodmark) v(supplymark)
.tran 100p {stop_cycles*period_ns*1e-9} 0 1n uic

* the stimulus include runs the transient; this block writes the waveforms after it
.control
set wr_singlescale
set wr_vecnames
wrdata energy.dat i(vidd) v(vddsrc) v(q0) v(q15) v(periodmark) v(supplymark)
.endc
.end
