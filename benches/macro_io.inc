* macro under test, driven through kit buffers and loaded by kit inverters
* kit cells take their output first
.include $ROOT/spice/array.sp
.include $ROOT/spice/decoder.sp
.include $ROOT/spice/control.sp
.include $ROOT/spice/power.sp
.include $ROOT/spice/column.sp
.include $ROOT/spice/monitor.sp
.include $ROOT/spice/maetrim.sp
.include $ROOT/spice/pad.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies through package resistance and board decoupling, then an ammeter at each macro pin
vvdd vddsrc 0 pwl(0 0 {0.5*period_ns*1e-9} {vdd})
rvdd vddsrc vddboard 0.5
cvdd vddboard 0 100p
vidd vddboard vdd 0
vvret vretsrc 0 pwl(0 0 {0.5*period_ns*1e-9} {vret})
rvret vretsrc vretboard 2
cvret vretboard 0 100p
viret vretboard vret 0
vbench vbench 0 pwl(0 0 {0.5*period_ns*1e-9} {vdd})

* bench clock, gated while the macro sleeps so that the sleep current is leakage
vclock sclock 0 pulse(0 {vdd} {period_ns*1e-9} 50p 50p {0.5*period_ns*1e-9-50p} {period_ns*1e-9})
xclkgate clkgated sclock bclken vbench 0 sg13g2_and2_1
xbclken bclken sclken vbench 0 sg13g2_buf_2
xbclk clk clkgated vbench 0 sg13g2_buf_2

* control and data inputs
xbce ce sce vbench 0 sg13g2_buf_2
xbwe we swe vbench 0 sg13g2_buf_2
xbsleep sleep ssleep vbench 0 sg13g2_buf_2
xbtrim trim strim vbench 0 sg13g2_buf_2
xba0 a0 sa0 vbench 0 sg13g2_buf_2
xba1 a1 sa1 vbench 0 sg13g2_buf_2
xba2 a2 sa2 vbench 0 sg13g2_buf_2
xba3 a3 sa3 vbench 0 sg13g2_buf_2
xbd0 d0 sd0 vbench 0 sg13g2_buf_2
xbd1 d1 sd1 vbench 0 sg13g2_buf_2
xbd2 d2 sd2 vbench 0 sg13g2_buf_2
xbd3 d3 sd3 vbench 0 sg13g2_buf_2
xbd4 d4 sd4 vbench 0 sg13g2_buf_2
xbd5 d5 sd5 vbench 0 sg13g2_buf_2
xbd6 d6 sd6 vbench 0 sg13g2_buf_2
xbd7 d7 sd7 vbench 0 sg13g2_buf_2
xbd8 d8 sd8 vbench 0 sg13g2_buf_2
xbd9 d9 sd9 vbench 0 sg13g2_buf_2
xbd10 d10 sd10 vbench 0 sg13g2_buf_2
xbd11 d11 sd11 vbench 0 sg13g2_buf_2
xbd12 d12 sd12 vbench 0 sg13g2_buf_2
xbd13 d13 sd13 vbench 0 sg13g2_buf_2
xbd14 d14 sd14 vbench 0 sg13g2_buf_2
xbd15 d15 sd15 vbench 0 sg13g2_buf_2

* PAD is static, tied to the characterized code
vpad0 pad0 0 {vdd*(pad_code-2*floor(pad_code/2))}
vpad1 pad1 0 {vdd*(floor(pad_code/2)-2*floor(pad_code/4))}
vpad2 pad2 0 {vdd*(floor(pad_code/4)-2*floor(pad_code/8))}
vpad3 pad3 0 {vdd*floor(pad_code/8)}

xdut clk ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 sleep trim pad0 pad1 pad2 pad3
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 vdd vret 0 maetrim

* every output drives a kit inverter
xlq0 nq0 q0 vbench 0 sg13g2_inv_1
xlq1 nq1 q1 vbench 0 sg13g2_inv_1
xlq2 nq2 q2 vbench 0 sg13g2_inv_1
xlq3 nq3 q3 vbench 0 sg13g2_inv_1
xlq4 nq4 q4 vbench 0 sg13g2_inv_1
xlq5 nq5 q5 vbench 0 sg13g2_inv_1
xlq6 nq6 q6 vbench 0 sg13g2_inv_1
xlq7 nq7 q7 vbench 0 sg13g2_inv_1
xlq8 nq8 q8 vbench 0 sg13g2_inv_1
xlq9 nq9 q9 vbench 0 sg13g2_inv_1
xlq10 nq10 q10 vbench 0 sg13g2_inv_1
xlq11 nq11 q11 vbench 0 sg13g2_inv_1
xlq12 nq12 q12 vbench 0 sg13g2_inv_1
xlq13 nq13 q13 vbench 0 sg13g2_inv_1
xlq14 nq14 q14 vbench 0 sg13g2_inv_1
xlq15 nq15 q15 vbench 0 sg13g2_inv_1
xlg0 ng0 g0 vbench 0 sg13g2_inv_1
xlg1 ng1 g1 vbench 0 sg13g2_inv_1
xlg2 ng2 g2 vbench 0 sg13g2_inv_1
xlg3 ng3 g3 vbench 0 sg13g2_inv_1
xlg4 ng4 g4 vbench 0 sg13g2_inv_1
xlg5 ng5 g5 vbench 0 sg13g2_inv_1
xlg6 ng6 g6 vbench 0 sg13g2_inv_1
xlg7 ng7 g7 vbench 0 sg13g2_inv_1
xlg8 ng8 g8 vbench 0 sg13g2_inv_1
xlg9 ng9 g9 vbench 0 sg13g2_inv_1
xlg10 ng10 g10 vbench 0 sg13g2_inv_1
xlg11 ng11 g11 vbench 0 sg13g2_inv_1
xlg12 ng12 g12 vbench 0 sg13g2_inv_1
xlg13 ng13 g13 vbench 0 sg13g2_inv_1
xlg14 ng14 g14 vbench 0 sg13g2_inv_1
xlg15 ng15 g15 vbench 0 sg13g2_inv_1

* period and supply as nodes, so that the post-processing reads them with the waveforms
vperiodmark periodmark 0 {period_ns}
vsupplymark supplymark 0 {vdd}
