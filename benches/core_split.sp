Core read: data bitline split when the replica bitline, loaded as in the macro, crosses VDD/2

* word line, replica word line and precharge through a driver's output resistance
.param t_release=0.4n
.param t_word=0.6n
.param edge=100p
.param r_driver=500

vdd vdda 0 {vdd}
vss vss 0 0

vword word_source 0 pwl(0 0 {t_word} 0 {t_word+edge} {vdd})
rword word_source wl0 {r_driver}
rreplica word_source rwl {r_driver}

* unread rows held off
vrows wl_off 0 0
xdut wl0 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off rwl
+ bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 bl4 blb4 bl5 blb5 bl6 blb6 bl7 blb7
+ bl8 blb8 bl9 blb9 bl10 blb10 bl11 blb11 bl12 blb12 bl13 blb13 bl14 blb14 bl15 blb15
+ rbl vdda vss maetrim_core

* column precharge, released before the word line rises
vpreb preb_source 0 pwl(0 0 {t_release} 0 {t_release+edge} {vdd})
rpreb preb_source preb {r_driver}
xpre0 preb bl0 blb0 vdda mt_precharge
xpre1 preb bl1 blb1 vdda mt_precharge
xpre2 preb bl2 blb2 vdda mt_precharge
xpre3 preb bl3 blb3 vdda mt_precharge
xpre4 preb bl4 blb4 vdda mt_precharge
xpre5 preb bl5 blb5 vdda mt_precharge
xpre6 preb bl6 blb6 vdda mt_precharge
xpre7 preb bl7 blb7 vdda mt_precharge
xpre8 preb bl8 blb8 vdda mt_precharge
xpre9 preb bl9 blb9 vdda mt_precharge
xpre10 preb bl10 blb10 vdda mt_precharge
xpre11 preb bl11 blb11 vdda mt_precharge
xpre12 preb bl12 blb12 vdda mt_precharge
xpre13 preb bl13 blb13 vdda mt_precharge
xpre14 preb bl14 blb14 vdda mt_precharge
xpre15 preb bl15 blb15 vdda mt_precharge

* replica bitline as spice/control.sp loads it: one side of a precharge and the trip gate
xrpre preb rbl vdda vdda mt_precharge
xtrip rbl trip vdda vss mt_trip

* gates of the word line enable rail and the SAE nand on TRIP
ctrip trip vss 11f

* Everything starts charged with the rail, because a rail ramp under uic lifts the bitlines above
* the supply. The cell read holds a 0.
.ic v(vdda)={vdd} v(preb)=0 v(trip)=0 v(bl0)={vdd} v(blb0)={vdd} v(rbl)={vdd}
.ic v(bl1)={vdd} v(blb1)={vdd} v(bl2)={vdd} v(blb2)={vdd} v(bl3)={vdd} v(blb3)={vdd}
.ic v(bl4)={vdd} v(blb4)={vdd} v(bl5)={vdd} v(blb5)={vdd} v(bl6)={vdd} v(blb6)={vdd} v(bl7)={vdd} v(blb7)={vdd}
.ic v(bl8)={vdd} v(blb8)={vdd} v(bl9)={vdd} v(blb9)={vdd} v(bl10)={vdd} v(blb10)={vdd} v(bl11)={vdd} v(blb11)={vdd}
.ic v(bl12)={vdd} v(blb12)={vdd} v(bl13)={vdd} v(blb13)={vdd} v(bl14)={vdd} v(blb14)={vdd} v(bl15)={vdd} v(blb15)={vdd}
.ic v(xdut.xc0.x0.q)=0 v(xdut.xc0.x0.qb)={vdd}

.tran 10p 2.5n uic
.save v(word_source) v(preb) v(wl0) v(rwl) v(rbl) v(trip) v(bl0) v(blb0)

* At ss, -20 C, 0.90 V RBL dips through VDD/2 just after the uic start, so both measures wait for the word line
.meas tran split find par('v(blb0)-v(bl0)') when v(rbl)={vdd/2} fall=1 td={t_word}
.meas tran split_mv param='split*1000'
.meas tran rbl_delay trig v(word_source) val={vdd/2} rise=1 targ v(rbl) val={vdd/2} fall=1 td={t_word}
.meas tran rbl_ps param='rbl_delay*1e12'
.end
