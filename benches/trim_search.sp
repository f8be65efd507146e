* MAETRIM supply-trim search: controller RTL in d_cosim around the delay monitor
.include ${header}
.include ${netlist}
.include ${stdcells}
${monitor_includes}
${pad_override}

.param vtop=1.32
.param vfloor=0.90
.param vstep=0.05

* clock, 100 MHz unless a lock search asks for a shorter period, buffered on the monitor supply
vclock clock_source 0 pulse 0 {vtop} 2n 50p 50p ${high_ns}n ${period_ns}n
xclockbuf clk_mon clock_source vddp 0 sg13g2_buf_2

* tester supply: code to volts, then source resistance and decoupling
acode [code3 code2 code1 code0] [tester3 tester2 tester1 tester0] tester_dac
btester supply_source 0 v = max(vtop - vstep*(8*u(v(tester3)-0.5) + 4*u(v(tester2)-0.5) + 2*u(v(tester1)-0.5) + u(v(tester0)-0.5)), vfloor)
rsource supply_source vddp ${rsource}
cdecouple vddp 0 ${cdecouple}

* The tester acknowledges a fixed settling time after the request, and drops it soon after the release.
asettle req ack tester_settle

* tester pins into the controller
vreset reset_source 0 pwl 0 0 ${reset_ns}n 0 {${reset_ns}n + 50p} {vtop}
vstart start_source 0 pwl 0 0 ${start_ns}n 0 {${start_ns}n + 50p} {vtop}
vguard3 guard_source3 0 ${guard3}
vguard2 guard_source2 0 ${guard2}
vguard1 guard_source1 0 ${guard1}
vguard0 guard_source0 0 ${guard0}
atester [reset_source start_source guard_source3 guard_source2 guard_source1 guard_source0] [rst_n start guard3 guard2 guard1 guard0] tester_adc

* controller
actrl [clk rst_n start guard3 guard2 guard1 guard0 ${gauge_digital} ack] [trim code3 code2 code1 code0 req done fail] trim_ctrl
aclk [clk_mon] [clk] bridge_in

* controller outputs into the monitor through kit buffers
atrim [trim] [trim_drive] bridge_out
xtrimbuf trim_mon trim_drive vddp 0 sg13g2_buf_2

* monitor reset and padding code
vmonreset monreset_source 0 pwl 0 {vtop} ${monreset_ns}n {vtop} {${monreset_ns}n + 50p} 0
xmonresetbuf rst_mon monreset_source vddp 0 sg13g2_buf_2
vpad0 pad_source0 0 {vtop*(floor(pad_code) - 2*floor(pad_code/2))}
vpad1 pad_source1 0 {vtop*(floor(pad_code/2) - 2*floor(pad_code/4))}
vpad2 pad_source2 0 {vtop*(floor(pad_code/4) - 2*floor(pad_code/8))}
vpad3 pad_source3 0 {vtop*(floor(pad_code/8) - 2*floor(pad_code/16))}
xpadbuf0 pad0 pad_source0 vddp 0 sg13g2_buf_2
xpadbuf1 pad1 pad_source1 vddp 0 sg13g2_buf_2
xpadbuf2 pad2 pad_source2 vddp 0 sg13g2_buf_2
xpadbuf3 pad3 pad_source3 vddp 0 sg13g2_buf_2

* monitor alone, gauge bits into kit buffers and back to the controller
xmon clk_mon trim_mon rst_mon pad0 pad1 pad2 pad3 ${gauge_nodes} vddp 0 ${monitor_cell}
${gauge_buffers}
agauge [${gauge_outputs}] [${gauge_digital}] bridge_in

* done as a level, to stop the run
adone [done] [done_level] bridge_out

.model trim_ctrl d_cosim simulation="ivlng" sim_args=["trim_ctrl.vvp"]
* One threshold, so that a slow edge never passes through unknown, which Verilog takes as a second edge.
.model bridge_in adc_bridge in_low=0.45 in_high=0.45 rise_delay=20p fall_delay=20p
.model bridge_out dac_bridge out_low=0 out_high={vtop} out_undef={vtop/2} input_load=1e-15 t_rise=50p t_fall=50p
.model tester_adc adc_bridge in_low=0.5 in_high=0.6 rise_delay=100p fall_delay=100p
.model tester_dac dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1e-15 t_rise=100p t_fall=100p
.model tester_settle d_buffer rise_delay=${settle_ns}n fall_delay=2n input_load=1e-15

* gauge latch start state
${start_state}
.ic v(vddp)=1.32

* Gear at reltol 1e-4 with a 100 ps step limit: the default stops on 'timestep too small', and a looser
* tolerance moves the gauge edge by about 1.5%.
.option klu method=gear reltol=1e-4

.control
set num_threads=1
* The XSPICE devices would cut trtol from 7 to 1 for the whole circuit, which took 1.6 times the CPU here
* for the same codes and counts, and gauge edges within 2%.
set xtrtol=7
save v(vddp) v(clk_mon) v(done_level) ${analog_saves}
stop when v(done_level) > 0.66
tran 100p ${stop_ns}n uic
wrdata ${analog_file} v(vddp) v(clk_mon) ${analog_saves}
eprvcd clk trim code3 code2 code1 code0 req ack done fail ${gauge_digital} > ${digital_file}
echo search finished
quit
.endc
.end
