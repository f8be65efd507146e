* padding code given after spice/pad.sp, as the trim temperature bench writes its deck
.param vdd=1.08
.param pad_code=9.0
.include $ROOT/spice/pad.sp
vpad0 pad_source0 0 {vtop*(floor(pad_code) - 2*floor(pad_code/2))}
.param pad_code=11
.end
