MAETRIM delay monitor block bench
.include $ROOT/spice/monitor.sp
.include $ROOT/spice/pad.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param period_ns=10
.param period={period_ns*1n}
.param pad0={floor(pad_code/1) - 2*floor(pad_code/2)}
.param pad1={floor(pad_code/2) - 2*floor(pad_code/4)}
.param pad2={floor(pad_code/4) - 2*floor(pad_code/8)}
.param pad3={floor(pad_code/8) - 2*floor(pad_code/16)}

* supplies ramped from 0 V with the monitor in reset
vdd vdd 0 pwl(0 0 1n {vdd})
vddp vddp 0 pwl(0 0 1n {vdd})
vss vss 0 0

* TRIM rises while CLK is low, so launches fall on the 4th, 6th and 8th rising edges, and falls in the last reset cycle
vclock clock_source 0 pulse(0 {vdd} {period} 50p 50p {period/2-50p} {period})
vtrim trim_source 0 pwl(0 0 {3.5*period} 0 {3.5*period+50p} {vdd} {9.6*period} {vdd} {9.6*period+50p} 0)
vreset reset_source 0 pwl(0 {vdd} {0.4*period} {vdd} {0.4*period+50p} 0)
vpad0 pad0_source 0 {vdd*pad0}
vpad1 pad1_source 0 {vdd*pad1}
vpad2 pad2_source 0 {vdd*pad2}
vpad3 pad3_source 0 {vdd*pad3}

* monitor at the nominal supply, inputs through kit buffers and a kit load on every bit
xclock clk clock_source vdd vss sg13g2_buf_2
xtrim trim trim_source vdd vss sg13g2_buf_2
xreset rst reset_source vdd vss sg13g2_buf_2
xpad0 pad0 pad0_source vdd vss sg13g2_buf_2
xpad1 pad1 pad1_source vdd vss sg13g2_buf_2
xpad2 pad2 pad2_source vdd vss sg13g2_buf_2
xpad3 pad3 pad3_source vdd vss sg13g2_buf_2
xmonitor clk trim rst pad0 pad1 pad2 pad3 g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 vddp vss mt_monitor
xload0 load0 g0 vdd vss sg13g2_inv_1
xload1 load1 g1 vdd vss sg13g2_inv_1
xload2 load2 g2 vdd vss sg13g2_inv_1
xload3 load3 g3 vdd vss sg13g2_inv_1
xload4 load4 g4 vdd vss sg13g2_inv_1
xload5 load5 g5 vdd vss sg13g2_inv_1
xload6 load6 g6 vdd vss sg13g2_inv_1
xload7 load7 g7 vdd vss sg13g2_inv_1
xload8 load8 g8 vdd vss sg13g2_inv_1
xload9 load9 g9 vdd vss sg13g2_inv_1
xload10 load10 g10 vdd vss sg13g2_inv_1
xload11 load11 g11 vdd vss sg13g2_inv_1
xload12 load12 g12 vdd vss sg13g2_inv_1
xload13 load13 g13 vdd vss sg13g2_inv_1
xload14 load14 g14 vdd vss sg13g2_inv_1
xload15 load15 g15 vdd vss sg13g2_inv_1

* thermometer count and bubbles, for measurement only
bcount count 0 v=u(v(g0)-{vdd/2}) + u(v(g1)-{vdd/2}) + u(v(g2)-{vdd/2}) + u(v(g3)-{vdd/2}) + u(v(g4)-{vdd/2}) + u(v(g5)-{vdd/2}) + u(v(g6)-{vdd/2}) + u(v(g7)-{vdd/2}) + u(v(g8)-{vdd/2}) + u(v(g9)-{vdd/2}) + u(v(g10)-{vdd/2}) + u(v(g11)-{vdd/2}) + u(v(g12)-{vdd/2}) + u(v(g13)-{vdd/2}) + u(v(g14)-{vdd/2}) + u(v(g15)-{vdd/2})
bbubbles bubbles 0 v=u({vdd/2}-v(g0))*u(v(g1)-{vdd/2}) + u({vdd/2}-v(g1))*u(v(g2)-{vdd/2}) + u({vdd/2}-v(g2))*u(v(g3)-{vdd/2}) + u({vdd/2}-v(g3))*u(v(g4)-{vdd/2}) + u({vdd/2}-v(g4))*u(v(g5)-{vdd/2}) + u({vdd/2}-v(g5))*u(v(g6)-{vdd/2}) + u({vdd/2}-v(g6))*u(v(g7)-{vdd/2}) + u({vdd/2}-v(g7))*u(v(g8)-{vdd/2}) + u({vdd/2}-v(g8))*u(v(g9)-{vdd/2}) + u({vdd/2}-v(g9))*u(v(g10)-{vdd/2}) + u({vdd/2}-v(g10))*u(v(g11)-{vdd/2}) + u({vdd/2}-v(g11))*u(v(g12)-{vdd/2}) + u({vdd/2}-v(g12))*u(v(g13)-{vdd/2}) + u({vdd/2}-v(g13))*u(v(g14)-{vdd/2}) + u({vdd/2}-v(g14))*u(v(g15)-{vdd/2})

* A 100 ps step limit moved the synthesized edge by 6%, and gear at reltol 1e-4 by 2%, so the step stays at 10 ps.
.tran 10p {13.5*period} uic

* monitor current with TRIM low again, once the last reset edge has left the gauge
.meas tran idle_current avg i(vddp) from={11.5*period} to={13.5*period}
.meas tran run_current avg i(vddp) from={4*period} to={10*period}

* third launch at the 8th rising edge, captured at the 9th and read at the next falling edge
.meas tran read_time trig v(clk) val={vdd/2} td={7.5*period} rise=1 targ v(xmonitor.read) val={vdd/2} td={8*period} rise=1
.meas tran synth_time trig v(clk) val={vdd/2} td={7.5*period} rise=1 targ v(xmonitor.arrival) val={vdd/2} td={8*period} rise=1
.meas tran span_time trig v(xmonitor.arrival) val={vdd/2} td={8*period} rise=1 targ v(xmonitor.tap15) val={vdd/2} td={8*period} rise=1
.meas tran gauge_count find v(count) at={9.5*period}
.meas tran gauge_early find v(count) at={9*period+1n}
.meas tran gauge_previous find v(count) at={7.5*period}
.meas tran gauge_bubbles find v(bubbles) at={9.5*period}

* figures in ns, uA and nA
.meas tran read_ns param='read_time*1e9'
.meas tran synth_ns param='synth_time*1e9'
.meas tran span_ns param='span_time*1e9'
.meas tran idle_na param='-idle_current*1e9'
.meas tran run_ua param='-run_current*1e6'
.meas tran split_mv find par('(v(vddp)-v(xmonitor.split))*1e3') at={9*period}

.save i(vddp) v(vddp) v(xmonitor.split) v(clk) v(count) v(bubbles) v(xmonitor.read) v(xmonitor.arrival) v(xmonitor.tap15)
.end
