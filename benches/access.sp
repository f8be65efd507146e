* MAETRIM access: clock to the slowest Q bit, every bit toggling, at {vdd}
.param period_ns=10
.include $ROOT/benches/macro_io.inc
.include $ROOT/build/stimulus/access.inc

* 20 fF on each Q, the wire and inputs that the macro's user hangs on it, beside the kit inverter
cq0 q0 0 20f
cq1 q1 0 20f
cq2 q2 0 20f
cq3 q3 0 20f
cq4 q4 0 20f
cq5 q5 0 20f
cq6 q6 0 20f
cq7 q7 0 20f
cq8 q8 0 20f
cq9 q9 0 20f
cq10 q10 0 20f
cq11 q11 0 20f
cq12 q12 0 20f
cq13 q13 0 20f
cq14 q14 0 20f
cq15 q15 0 20f

* KLU for speed, gear at 3e-5 through the ramp and the power-up sleep, where 1e-4 stopped at sf (see the
* pattern deck); the stimulus include moves to 1e-4 for the wake and switches the solver for the accesses
.option klu method=gear reltol=3e-5
.save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(periodmark) v(supplymark)

* sense enable, word line enable, predecode lines and bitlines, for the split and the row-change guard
.save v(xdut.sae) v(xdut.wlen) v(xdut.xdecoder.pa0) v(xdut.xdecoder.pa1) v(xdut.xdecoder.pa2)
+ v(xdut.xdecoder.pa3) v(xdut.xdecoder.pb0) v(xdut.xdecoder.pb1) v(xdut.xdecoder.pb2) v(xdut.xdecoder.pb3)
+ v(xdut.bl0) v(xdut.blb0) v(xdut.bl1) v(xdut.blb1) v(xdut.bl2) v(xdut.blb2) v(xdut.bl3) v(xdut.blb3)
+ v(xdut.bl4) v(xdut.blb4) v(xdut.bl5) v(xdut.blb5) v(xdut.bl6) v(xdut.blb6) v(xdut.bl7) v(xdut.blb7)
+ v(xdut.bl8) v(xdut.blb8) v(xdut.bl9) v(xdut.blb9) v(xdut.bl10) v(xdut.blb10) v(xdut.bl11) v(xdut.blb11)
+ v(xdut.bl12) v(xdut.blb12) v(xdut.bl13) v(xdut.blb13) v(xdut.bl14) v(xdut.blb14) v(xdut.bl15) v(xdut.blb15)

* write enable and the two written rows, for the write driver's lead over the word line
.save v(xdut.wen) v(xdut.wl0) v(xdut.wl15)
.tran 100p {stop_cycles*period_ns*1e-9} 0 1n uic

* the stimulus include runs the transient; this block writes the waveforms after it
.control
set wr_singlescale
set wr_vecnames
wrdata access.dat v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(periodmark) v(supplymark) v(xdut.sae) v(xdut.wlen) v(xdut.xdecoder.pa0) v(xdut.xdecoder.pa1) v(xdut.xdecoder.pa2) v(xdut.xdecoder.pa3) v(xdut.xdecoder.pb0) v(xdut.xdecoder.pb1) v(xdut.xdecoder.pb2) v(xdut.xdecoder.pb3) v(xdut.bl0) v(xdut.blb0) v(xdut.bl1) v(xdut.blb1) v(xdut.bl2) v(xdut.blb2) v(xdut.bl3) v(xdut.blb3) v(xdut.bl4) v(xdut.blb4) v(xdut.bl5) v(xdut.blb5) v(xdut.bl6) v(xdut.blb6) v(xdut.bl7) v(xdut.blb7) v(xdut.bl8) v(xdut.blb8) v(xdut.bl9) v(xdut.blb9) v(xdut.bl10) v(xdut.blb10) v(xdut.bl11) v(xdut.blb11) v(xdut.bl12) v(xdut.blb12) v(xdut.bl13) v(xdut.blb13) v(xdut.bl14) v(xdut.blb14) v(xdut.bl15) v(xdut.blb15) v(xdut.wen) v(xdut.wl0) v(xdut.wl15)
.endc
.end
