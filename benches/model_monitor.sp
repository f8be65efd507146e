* MAETRIM monitor delays at ${supplies} V
.include ${header}
.include ${netlist}
.include ${stdcells}
.include ${monitor}
.include ${pad}

.param period_ns=${period_ns}
.param period={period_ns*1n}

* The run starts from a supply ramp with the monitor in reset, since the operating point failed at sf. The
* padding line's stacked devices keep charge from one edge to the next, so the second launch is the one
* measured, as the trim search judges its second capture.
${monitors}

* trapezoidal at a 40 ps step: within 0.2% of a 10 ps gear run on the gauge entry at tt and 0.90 V, for 40% of
* its CPU time
.option klu method=trap
.save ${saves}
.tran 20p ${stop_ns}n 0 ${max_step_ps}p uic

.control
run
set wr_singlescale
set wr_vecnames
wrdata ${table} ${saves}
echo monitor run finished
.endc
.end
