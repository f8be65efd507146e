StrongARM input offset on floating bitlines precharged to VDD
.include $header
.include $netlist
.include $stdcells

.param dv=0
.param gsplit=4m
.param pull_bl={dv < 0 ? 1 : 0}
.param pull_blb={dv > 0 ? 1 : 0}

vdd vdd 0 {vdd}
vss vss 0 0

* sense enable through a kit buffer
vclock clock 0 pulse(0 {vdd} 300p 50p 50p 5n 10n)
xbuffer sae clock vdd vss sg13g2_buf_2

xsense sae bl blb outp outn vdd vss mt_strongarm
xlatch outn outp vdd q vdd vss mt_srlatch
xload q_load q vdd vss sg13g2_inv_1

* Column periphery on the bitlines, placed after the amplifier so that its mismatch draws stay those of
* each seed. Each line carries its 17.5 fF of extracted wire and 2.2 fF for the access devices of the 16
* cells, which an AC run of mt_column with its word lines low gave as 2.1 to 2.3 fF at ff, tt and ss.
xprecharge preb bl blb vdd mt_precharge
xwrite vss vss bl blb vdd vss mt_writedrv
cbl bl vss 19.7f
cblb blb vss 19.7f

* The bitlines float from the precharge's release to the decision, as in a read, because the StrongARM's
* kickback pulls floating lines down by 0.1 to 0.2 V and so shifts its offset. The line that dv selects is
* pulled to dv below the other one and released again before SAE rises.
vprecharge preb 0 pwl(0 0 20p 0 150p {vdd})
vwindow window 0 pwl(0 0 150p 0 160p 1 260p 1 270p 0)
bpullbl bl 0 i={pull_bl*gsplit}*v(window)*(v(bl)-v(blb)-{dv})
bpullblb blb 0 i={pull_blb*gsplit}*v(window)*(v(blb)-v(bl)+{dv})

.save v(outp) v(outn) v(q) v(sae)
.end
