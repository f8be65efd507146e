* MAETRIM read energy: alternating words, every Q bit toggling, gauge off, at {vdd}
.param period_ns=10
.include $ROOT/benches/macro_io.inc
.include $ROOT/build/stimulus/energy.inc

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

* KLU for speed; gear and a tight reltol carry the power-up of hundreds of latches
.option klu method=gear reltol=1e-4
.save i(vidd) v(vddsrc) v(q0) v(q15) v(periodmark) v(supplymark)

* an ammeter on each block's supply inside the macro, for the breakdown
.save i(v.xdut.xcontrol.vcurrent) i(v.xdut.xdecoder.vcurrent) i(v.xdut.xarray.vcurrent)
+ i(v.xdut.xcol0.vrestore) i(v.xdut.xcol0.vwrite) i(v.xdut.xcol0.vsense) i(v.xdut.xcol0.vlatch)
+ i(v.xdut.xcol0.voutput) i(v.xdut.xcol1.vrestore) i(v.xdut.xcol1.vwrite) i(v.xdut.xcol1.vsense)
+ i(v.xdut.xcol1.vlatch) i(v.xdut.xcol1.voutput) i(v.xdut.xcol2.vrestore) i(v.xdut.xcol2.vwrite)
+ i(v.xdut.xcol2.vsense) i(v.xdut.xcol2.vlatch) i(v.xdut.xcol2.voutput) i(v.xdut.xcol3.vrestore)
+ i(v.xdut.xcol3.vwrite) i(v.xdut.xcol3.vsense) i(v.xdut.xcol3.vlatch) i(v.xdut.xcol3.voutput)
+ i(v.xdut.xcol4.vrestore) i(v.xdut.xcol4.vwrite) i(v.xdut.xcol4.vsense) i(v.xdut.xcol4.vlatch)
+ i(v.xdut.xcol4.voutput) i(v.xdut.xcol5.vrestore) i(v.xdut.xcol5.vwrite) i(v.xdut.xcol5.vsense)
+ i(v.xdut.xcol5.vlatch) i(v.xdut.xcol5.voutput) i(v.xdut.xcol6.vrestore) i(v.xdut.xcol6.vwrite)
+ i(v.xdut.xcol6.vsense) i(v.xdut.xcol6.vlatch) i(v.xdut.xcol6.voutput) i(v.xdut.xcol7.vrestore)
+ i(v.xdut.xcol7.vwrite) i(v.xdut.xcol7.vsense) i(v.xdut.xcol7.vlatch) i(v.xdut.xcol7.voutput)
+ i(v.xdut.xcol8.vrestore) i(v.xdut.xcol8.vwrite) i(v.xdut.xcol8.vsense) i(v.xdut.xcol8.vlatch)
+ i(v.xdut.xcol8.voutput) i(v.xdut.xcol9.vrestore) i(v.xdut.xcol9.vwrite) i(v.xdut.xcol9.vsense)
+ i(v.xdut.xcol9.vlatch) i(v.xdut.xcol9.voutput) i(v.xdut.xcol10.vrestore) i(v.xdut.xcol10.vwrite)
+ i(v.xdut.xcol10.vsense) i(v.xdut.xcol10.vlatch) i(v.xdut.xcol10.voutput) i(v.xdut.xcol11.vrestore)
+ i(v.xdut.xcol11.vwrite) i(v.xdut.xcol11.vsense) i(v.xdut.xcol11.vlatch) i(v.xdut.xcol11.voutput)
+ i(v.xdut.xcol12.vrestore) i(v.xdut.xcol12.vwrite) i(v.xdut.xcol12.vsense) i(v.xdut.xcol12.vlatch)
+ i(v.xdut.xcol12.voutput) i(v.xdut.xcol13.vrestore) i(v.xdut.xcol13.vwrite) i(v.xdut.xcol13.vsense)
+ i(v.xdut.xcol13.vlatch) i(v.xdut.xcol13.voutput) i(v.xdut.xcol14.vrestore) i(v.xdut.xcol14.vwrite)
+ i(v.xdut.xcol14.vsense) i(v.xdut.xcol14.vlatch) i(v.xdut.xcol14.voutput) i(v.xdut.xcol15.vrestore)
+ i(v.xdut.xcol15.vwrite) i(v.xdut.xcol15.vsense) i(v.xdut.xcol15.vlatch) i(v.xdut.xcol15.voutput)
.tran 100p {stop_cycles*period_ns*1e-9} 0 1n uic

* the stimulus include runs the transient; this block writes the waveforms after it
.control
set wr_singlescale
set wr_vecnames
wrdata energy.dat i(vidd) v(vddsrc) v(q0) v(q15) v(periodmark) v(supplymark) i(v.xdut.xcontrol.vcurrent) i(v.xdut.xdecoder.vcurrent) i(v.xdut.xarray.vcurrent) i(v.xdut.xcol0.vrestore) i(v.xdut.xcol0.vwrite) i(v.xdut.xcol0.vsense) i(v.xdut.xcol0.vlatch) i(v.xdut.xcol0.voutput) i(v.xdut.xcol1.vrestore) i(v.xdut.xcol1.vwrite) i(v.xdut.xcol1.vsense) i(v.xdut.xcol1.vlatch) i(v.xdut.xcol1.voutput) i(v.xdut.xcol2.vrestore) i(v.xdut.xcol2.vwrite) i(v.xdut.xcol2.vsense) i(v.xdut.xcol2.vlatch) i(v.xdut.xcol2.voutput) i(v.xdut.xcol3.vrestore) i(v.xdut.xcol3.vwrite) i(v.xdut.xcol3.vsense) i(v.xdut.xcol3.vlatch) i(v.xdut.xcol3.voutput) i(v.xdut.xcol4.vrestore) i(v.xdut.xcol4.vwrite) i(v.xdut.xcol4.vsense) i(v.xdut.xcol4.vlatch) i(v.xdut.xcol4.voutput) i(v.xdut.xcol5.vrestore) i(v.xdut.xcol5.vwrite) i(v.xdut.xcol5.vsense) i(v.xdut.xcol5.vlatch) i(v.xdut.xcol5.voutput) i(v.xdut.xcol6.vrestore) i(v.xdut.xcol6.vwrite) i(v.xdut.xcol6.vsense) i(v.xdut.xcol6.vlatch) i(v.xdut.xcol6.voutput) i(v.xdut.xcol7.vrestore) i(v.xdut.xcol7.vwrite) i(v.xdut.xcol7.vsense) i(v.xdut.xcol7.vlatch) i(v.xdut.xcol7.voutput) i(v.xdut.xcol8.vrestore) i(v.xdut.xcol8.vwrite) i(v.xdut.xcol8.vsense) i(v.xdut.xcol8.vlatch) i(v.xdut.xcol8.voutput) i(v.xdut.xcol9.vrestore) i(v.xdut.xcol9.vwrite) i(v.xdut.xcol9.vsense) i(v.xdut.xcol9.vlatch) i(v.xdut.xcol9.voutput) i(v.xdut.xcol10.vrestore) i(v.xdut.xcol10.vwrite) i(v.xdut.xcol10.vsense) i(v.xdut.xcol10.vlatch) i(v.xdut.xcol10.voutput) i(v.xdut.xcol11.vrestore) i(v.xdut.xcol11.vwrite) i(v.xdut.xcol11.vsense) i(v.xdut.xcol11.vlatch) i(v.xdut.xcol11.voutput) i(v.xdut.xcol12.vrestore) i(v.xdut.xcol12.vwrite) i(v.xdut.xcol12.vsense) i(v.xdut.xcol12.vlatch) i(v.xdut.xcol12.voutput) i(v.xdut.xcol13.vrestore) i(v.xdut.xcol13.vwrite) i(v.xdut.xcol13.vsense) i(v.xdut.xcol13.vlatch) i(v.xdut.xcol13.voutput) i(v.xdut.xcol14.vrestore) i(v.xdut.xcol14.vwrite) i(v.xdut.xcol14.vsense) i(v.xdut.xcol14.vlatch) i(v.xdut.xcol14.voutput) i(v.xdut.xcol15.vrestore) i(v.xdut.xcol15.vwrite) i(v.xdut.xcol15.vsense) i(v.xdut.xcol15.vlatch) i(v.xdut.xcol15.voutput)
.endc
.end
