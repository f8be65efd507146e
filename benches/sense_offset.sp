StrongARM input offset at a bitline common mode of VDD
.include $header
.include $netlist
.include $stdcells

.param dv=0
.param vcm={vdd}

vdd vdd 0 {vdd}
vss vss 0 0

* bitlines held through a source impedance
vbl bl_source 0 {vcm+dv/2}
vblb blb_source 0 {vcm-dv/2}
rbl bl_source bl 2k
rblb blb_source blb 2k
cbl bl 0 60f
cblb blb 0 60f

* sense enable through a kit buffer
vclock clock 0 pulse(0 {vdd} 200p 50p 50p 5n 10n)
xbuffer sae clock vdd vss sg13g2_buf_2

xsense sae bl blb outp outn vdd vss mt_strongarm
xlatch outn outp vdd q vdd vss mt_srlatch
xload q_load q vdd vss sg13g2_inv_1

.save v(outp) v(outn) v(q) v(sae)
.end
