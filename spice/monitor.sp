* MAETRIM delay monitor: read-path synthesizer, padding line and 16-stage gauge

.subckt mt_monitor CLK TRIM RST PAD0 PAD1 PAD2 PAD3 G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14 G15 VDDP VSS

* clock gated by TRIM, and the flops held in reset while TRIM is low
xresetb RST RESETB VDDP VSS mt_inv1
xclockb CLK TRIM CLOCKB VDDP VSS mt_nand2
xclock CLOCKB CLOCK VDDP VSS mt_inv4
xclear TRIM RESETB CLEAR VDDP VSS mt_nand2

* phase: launch on one rising edge, capture on the next
xphase PHASEB CLOCK CLEAR PHASE VDDP VSS mt_dff
xphaseb PHASE PHASEB VDDP VSS mt_inv1

* gauge latches open while PHASE is high and CLK is low, and close on the capture edge
* OPEN falls a stage before SHUT rises. In the other order the even bits, set through the PMOS side, sampled early and left bubbles.
xshutx PHASE CLOCKB SHUTX VDDP VSS mt_nand2
xopen SHUTX OPEN VDDP VSS mt_inv4
xshut OPEN SHUT VDDP VSS mt_inv4

* synthesizer: address register with the loads of an address bit
xlaunch PHASEB CLOCK CLEAR LAUNCH VDDP VSS mt_dff
xlaunchcomplement LAUNCH LAUNCHB VDDP VSS mt_inv1
xlaunchload LAUNCH VSS LAUNCHSPARE VDDP VSS mt_nand2

* predecode line with the inputs of four rows
xpredecodeb LAUNCH VDDP PREDECODEB VDDP VSS mt_nand2
xpredecode PREDECODEB PREDECODE VDDP VSS mt_inv4
xrowload1 VSS PREDECODE VSS ROWSPARE1 VDDP VSS mt_nand3
xrowload2 VSS PREDECODE VSS ROWSPARE2 VDDP VSS mt_nand3
xrowload3 VSS PREDECODE VSS ROWSPARE3 VDDP VSS mt_nand3

* row gate and word line driver, the word line cut by the replica bitline as in the macro
xrow PREDECODE VDDP REPLICA ROWB VDDP VSS mt_nand3
xdriver ROWB VSS WORDLINE VDDP VSS mt_wldrv

* word line: the replica cell and 16 cells of gate load, wire as in the array
xreplicacell WORDLINE REPLICA VDDP VSS mt_replicacell
xwordload1 WORDLINE VDDP VSS mt_dummycell
xwordload2 WORDLINE VDDP VSS mt_dummycell
xwordload3 WORDLINE VDDP VSS mt_dummycell
xwordload4 WORDLINE VDDP VSS mt_dummycell
xwordload5 WORDLINE VDDP VSS mt_dummycell
xwordload6 WORDLINE VDDP VSS mt_dummycell
xwordload7 WORDLINE VDDP VSS mt_dummycell
xwordload8 WORDLINE VDDP VSS mt_dummycell
xwordload9 WORDLINE VDDP VSS mt_dummycell
xwordload10 WORDLINE VDDP VSS mt_dummycell
xwordload11 WORDLINE VDDP VSS mt_dummycell
xwordload12 WORDLINE VDDP VSS mt_dummycell
xwordload13 WORDLINE VDDP VSS mt_dummycell
xwordload14 WORDLINE VDDP VSS mt_dummycell
xwordload15 WORDLINE VDDP VSS mt_dummycell
xwordload16 WORDLINE VDDP VSS mt_dummycell
cwordline WORDLINE VSS 7f

* replica bitline: four cells as in the replica column, precharged in the reset cycle
xreplicaoff1 REPLICA VDDP VSS mt_replicaoff
xreplicaoff2 REPLICA VDDP VSS mt_replicaoff
xreplicaoff3 REPLICA VDDP VSS mt_replicaoff
creplica REPLICA VSS 3f
xprechargeb PHASEB PRECHARGEB VDDP VSS mt_inv4
xprecharge PRECHARGEB REPLICA REPLICA VDDP mt_precharge

* trip gate, held by the reset as in the macro, and sense enable driver with the load of 16 columns
xtrip REPLICA RST TRIP VDDP VSS mt_nor2
xsenseb TRIP SENSEB VDDP VSS mt_inv4
xsense SENSEB SENSE VDDP VSS mt_inv16
xsenseload SENSE VDDP VSS mt_saeload
csense SENSE VSS 8f

* StrongARM on a split of a tenth of VDDP (100 mV near the lock), so OUTN falls on every launch
xsplit TRIM SPLIT VDDP VSS mt_splitref
xstrongarm SENSE VDDP SPLIT OUTP OUTN VDDP VSS mt_strongarm

* output latch, cleared once the reset cycle has reset the StrongARM
xkeepb OUTP PHASE KEEPB VDDP VSS mt_nand2
xkeep KEEPB KEEP VDDP VSS mt_inv1
xoutput OUTN KEEP VDDP READ VDDP VSS mt_srlatch
xreadload READ READLOAD VDDP VSS mt_inv4

* padding line: segments of 1, 2, 4 and 8 units, each bypassed when its PAD bit is 0
xpadb0 PAD0 PADB0 VDDP VSS mt_inv1
xpadenter0 READ PAD0 ENTER0 VDDP VSS mt_nand2
xpadskip0 READ PADB0 SKIP0 VDDP VSS mt_nand2
xpadunit0_1 ENTER0 LEAVE0 VDDP VSS mt_padunit
xpadleave0 LEAVE0 SKIP0 PADDED0 VDDP VSS mt_nand2

xpadb1 PAD1 PADB1 VDDP VSS mt_inv1
xpadenter1 PADDED0 PAD1 ENTER1 VDDP VSS mt_nand2
xpadskip1 PADDED0 PADB1 SKIP1 VDDP VSS mt_nand2
xpadunit1_1 ENTER1 UNIT1_1 VDDP VSS mt_padunit
xpadunit1_2 UNIT1_1 LEAVE1 VDDP VSS mt_padunit
xpadleave1 LEAVE1 SKIP1 PADDED1 VDDP VSS mt_nand2

xpadb2 PAD2 PADB2 VDDP VSS mt_inv1
xpadenter2 PADDED1 PAD2 ENTER2 VDDP VSS mt_nand2
xpadskip2 PADDED1 PADB2 SKIP2 VDDP VSS mt_nand2
xpadunit2_1 ENTER2 UNIT2_1 VDDP VSS mt_padunit
xpadunit2_2 UNIT2_1 UNIT2_2 VDDP VSS mt_padunit
xpadunit2_3 UNIT2_2 UNIT2_3 VDDP VSS mt_padunit
xpadunit2_4 UNIT2_3 LEAVE2 VDDP VSS mt_padunit
xpadleave2 LEAVE2 SKIP2 PADDED2 VDDP VSS mt_nand2

xpadb3 PAD3 PADB3 VDDP VSS mt_inv1
xpadenter3 PADDED2 PAD3 ENTER3 VDDP VSS mt_nand2
xpadskip3 PADDED2 PADB3 SKIP3 VDDP VSS mt_nand2
xpadunit3_1 ENTER3 UNIT3_1 VDDP VSS mt_padunit
xpadunit3_2 UNIT3_1 UNIT3_2 VDDP VSS mt_padunit
xpadunit3_3 UNIT3_2 UNIT3_3 VDDP VSS mt_padunit
xpadunit3_4 UNIT3_3 UNIT3_4 VDDP VSS mt_padunit
xpadunit3_5 UNIT3_4 UNIT3_5 VDDP VSS mt_padunit
xpadunit3_6 UNIT3_5 UNIT3_6 VDDP VSS mt_padunit
xpadunit3_7 UNIT3_6 UNIT3_7 VDDP VSS mt_padunit
xpadunit3_8 UNIT3_7 LEAVE3 VDDP VSS mt_padunit
xpadleave3 LEAVE3 SKIP3 PADDED3 VDDP VSS mt_nand2

* gauge: a buffer for a sharp first edge, then single-inverter stages, each tapped by a latch
xarrivalb PADDED3 ARRIVALB VDDP VSS mt_inv1
xarrival ARRIVALB ARRIVAL VDDP VSS mt_inv4
xstage0 ARRIVAL TAP0 VDDP VSS mt_gaugestage
xstage1 TAP0 TAP1 VDDP VSS mt_gaugestage
xstage2 TAP1 TAP2 VDDP VSS mt_gaugestage
xstage3 TAP2 TAP3 VDDP VSS mt_gaugestage
xstage4 TAP3 TAP4 VDDP VSS mt_gaugestage
xstage5 TAP4 TAP5 VDDP VSS mt_gaugestage
xstage6 TAP5 TAP6 VDDP VSS mt_gaugestage
xstage7 TAP6 TAP7 VDDP VSS mt_gaugestage
xstage8 TAP7 TAP8 VDDP VSS mt_gaugestage
xstage9 TAP8 TAP9 VDDP VSS mt_gaugestage
xstage10 TAP9 TAP10 VDDP VSS mt_gaugestage
xstage11 TAP10 TAP11 VDDP VSS mt_gaugestage
xstage12 TAP11 TAP12 VDDP VSS mt_gaugestage
xstage13 TAP12 TAP13 VDDP VSS mt_gaugestage
xstage14 TAP13 TAP14 VDDP VSS mt_gaugestage
xstage15 TAP14 TAP15 VDDP VSS mt_gaugestage
xstageend TAP15 TAPEND VDDP VSS mt_gaugestage

* at rest even taps are high and odd taps low, so even bits take the inverted output
xlatch0 TAP0 OPEN SHUT SPARE0 G0 VDDP VSS mt_gaugelatch
xlatch1 TAP1 OPEN SHUT G1 SPARE1 VDDP VSS mt_gaugelatch
xlatch2 TAP2 OPEN SHUT SPARE2 G2 VDDP VSS mt_gaugelatch
xlatch3 TAP3 OPEN SHUT G3 SPARE3 VDDP VSS mt_gaugelatch
xlatch4 TAP4 OPEN SHUT SPARE4 G4 VDDP VSS mt_gaugelatch
xlatch5 TAP5 OPEN SHUT G5 SPARE5 VDDP VSS mt_gaugelatch
xlatch6 TAP6 OPEN SHUT SPARE6 G6 VDDP VSS mt_gaugelatch
xlatch7 TAP7 OPEN SHUT G7 SPARE7 VDDP VSS mt_gaugelatch
xlatch8 TAP8 OPEN SHUT SPARE8 G8 VDDP VSS mt_gaugelatch
xlatch9 TAP9 OPEN SHUT G9 SPARE9 VDDP VSS mt_gaugelatch
xlatch10 TAP10 OPEN SHUT SPARE10 G10 VDDP VSS mt_gaugelatch
xlatch11 TAP11 OPEN SHUT G11 SPARE11 VDDP VSS mt_gaugelatch
xlatch12 TAP12 OPEN SHUT SPARE12 G12 VDDP VSS mt_gaugelatch
xlatch13 TAP13 OPEN SHUT G13 SPARE13 VDDP VSS mt_gaugelatch
xlatch14 TAP14 OPEN SHUT SPARE14 G14 VDDP VSS mt_gaugelatch
xlatch15 TAP15 OPEN SHUT G15 SPARE15 VDDP VSS mt_gaugelatch
.ends mt_monitor
