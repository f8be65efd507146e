* MAETRIM column periphery

.subckt mt_colio BL BLB PREB WEN D SAE ISO Q VDDP VDD VSS
xprecharge PREB BL BLB VDDP mt_precharge
xwrite WEN D BL BLB VDDP VSS mt_writedrv
xsense SAE BL BLB OUTP OUTN VDDP VSS mt_strongarm

* OUTN falls when BL is above BLB, and sets QP
xlatch OUTN OUTP QP VDDP VSS mt_srlatch

* always-on output stage, held at 0 while ISO is high
xoutput QP ISO Q VDD VSS mt_qiso
.ends mt_colio
