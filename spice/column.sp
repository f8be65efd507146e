* MAETRIM column periphery

.subckt mt_colio BL BLB PREB WEN D SAE ISO Q VDDP VDD VSS

* one ammeter for each part, for the energy breakdown
vrestore VDDP RESTORE 0
vwrite VDDP WRITE 0
vsense VDDP SENSE 0
vlatch VDDP LATCH 0
voutput VDD OUTPUT 0

xprecharge PREB BL BLB RESTORE mt_precharge
xwrite WEN D BL BLB WRITE VSS mt_writedrv
xsense SAE BL BLB OUTP OUTN SENSE VSS mt_strongarm

* this column's share of the SAE, PREB and WEN lines across 16 columns, 2 um at 0.2 fF/um
csae SAE VSS 0.4f
cpreb PREB VSS 0.4f
cwen WEN VSS 0.4f

* OUTN falls when BL is above BLB, and sets QP; the wake reset clears QP, so that no latch powers up
* undecided and Q reads 0 until the first read
xclear ISO CLRB LATCH VSS mt_inv1
xlatch OUTN OUTP CLRB QP LATCH VSS mt_srlatch

* always-on output stage, held at 0 while ISO is high
xoutput QP ISO Q OUTPUT VSS mt_qiso
.ends mt_colio
