* MAETRIM column periphery

.subckt mt_colio BL BLB PREB WEN D SAE ISO Q VDDP VDD VSS
xprecharge PREB BL BLB VDDP mt_precharge
xwrite WEN D BL BLB VDDP VSS mt_writedrv
xsense SAE BL BLB OUTP OUTN VDDP VSS mt_strongarm

* OUTN falls when BL is above BLB, and sets QP; the wake reset clears QP, so that no latch powers up
* undecided and Q reads 0 until the first read
xclear ISO CLRB VDDP VSS mt_inv1
xlatch OUTN OUTP CLRB QP VDDP VSS mt_srlatch

* always-on output stage, held at 0 while ISO is high
xoutput QP ISO Q VDD VSS mt_qiso
.ends mt_colio
