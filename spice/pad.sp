* only code whose ss gauge reads 16 at 1.02 V and below a guard of 4 at 0.97 V: signoff sim signoff/maetrim.toml monitor_block --corner ss --at vdd=1.02 --at pad_code=6,7,8
.param pad_code=7
* the guard count of stages that the trim search holds the gauge to
.param guard_count=4
