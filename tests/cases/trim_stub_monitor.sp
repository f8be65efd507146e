* Stand-in delay monitor from kit cells, for the trim bench plumbing only
.subckt trim_stub_monitor CLK TRIM RST PAD0 PAD1 PAD2 PAD3 G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14 G15 VDDP VSS

* launch and capture on alternate edges while TRIM is high
xrstinv rst_n RST VDDP VSS sg13g2_inv_1
xrun run TRIM rst_n VDDP VSS sg13g2_and2_1
xphase launch capture CLK capture run VDDP VSS sg13g2_dfrbp_1

* padding
xdelay0 delay0 launch VDDP VSS sg13g2_dlygate4sd3_1
xdelay1 delay1 delay0 VDDP VSS sg13g2_dlygate4sd3_1
xdelay2 delay2 delay1 VDDP VSS sg13g2_dlygate4sd3_1
xdelay3 delay3 delay2 VDDP VSS sg13g2_dlygate4sd3_1
xdelay4 delay4 delay3 VDDP VSS sg13g2_dlygate4sd3_1
xdelay5 delay5 delay4 VDDP VSS sg13g2_dlygate4sd3_1
xdelay6 delay6 delay5 VDDP VSS sg13g2_dlygate4sd3_1
xdelay7 delay7 delay6 VDDP VSS sg13g2_dlygate4sd3_1
xdelay8 delay8 delay7 VDDP VSS sg13g2_dlygate4sd3_1
xdelay9 delay9 delay8 VDDP VSS sg13g2_dlygate4sd3_1
xdelay10 delay10 delay9 VDDP VSS sg13g2_dlygate4sd3_1
xdelay11 delay11 delay10 VDDP VSS sg13g2_dlygate4sd3_1
xdelay12 delay12 delay11 VDDP VSS sg13g2_dlygate4sd3_1
xdelay13 delay13 delay12 VDDP VSS sg13g2_dlygate4sd3_1
xdelay14 delay14 delay13 VDDP VSS sg13g2_dlygate4sd3_1
xdelay15 delay15 delay14 VDDP VSS sg13g2_dlygate4sd3_1
xdelay16 delay16 delay15 VDDP VSS sg13g2_dlygate4sd3_1
xdelay17 delay17 delay16 VDDP VSS sg13g2_dlygate4sd3_1

* gauge stages and latches, odd stages inverted
xstage0 stage0 delay17 VDDP VSS sg13g2_buf_1
xstage1 stage1 stage0 VDDP VSS sg13g2_inv_1
xstage2 stage2 stage1 VDDP VSS sg13g2_inv_1
xstage3 stage3 stage2 VDDP VSS sg13g2_inv_1
xstage4 stage4 stage3 VDDP VSS sg13g2_inv_1
xstage5 stage5 stage4 VDDP VSS sg13g2_inv_1
xstage6 stage6 stage5 VDDP VSS sg13g2_inv_1
xstage7 stage7 stage6 VDDP VSS sg13g2_inv_1
xstage8 stage8 stage7 VDDP VSS sg13g2_inv_1
xstage9 stage9 stage8 VDDP VSS sg13g2_inv_1
xstage10 stage10 stage9 VDDP VSS sg13g2_inv_1
xstage11 stage11 stage10 VDDP VSS sg13g2_inv_1
xstage12 stage12 stage11 VDDP VSS sg13g2_inv_1
xstage13 stage13 stage12 VDDP VSS sg13g2_inv_1
xstage14 stage14 stage13 VDDP VSS sg13g2_inv_1
xstage15 stage15 stage14 VDDP VSS sg13g2_inv_1
xstage16 stage16 stage15 VDDP VSS sg13g2_inv_1
xlatch0 G0 open0 capture stage0 VDDP VDDP VSS sg13g2_dfrbp_1
xlatch1 open1 G1 capture stage1 VDDP VDDP VSS sg13g2_dfrbp_1
xlatch2 G2 open2 capture stage2 VDDP VDDP VSS sg13g2_dfrbp_1
xlatch3 open3 G3 capture stage3 VDDP VDDP VSS sg13g2_dfrbp_1
xlatch4 G4 open4 capture stage4 VDDP VDDP VSS sg13g2_dfrbp_1
xlatch5 open5 G5 capture stage5 VDDP VDDP VSS sg13g2_dfrbp_1
xlatch6 G6 open6 capture stage6 VDDP VDDP VSS sg13g2_dfrbp_1
xlatch7 open7 G7 capture stage7 VDDP VDDP VSS sg13g2_dfrbp_1
xlatch8 G8 open8 capture stage8 VDDP VDDP VSS sg13g2_dfrbp_1
xlatch9 open9 G9 capture stage9 VDDP VDDP VSS sg13g2_dfrbp_1
xlatch10 G10 open10 capture stage10 VDDP VDDP VSS sg13g2_dfrbp_1
xlatch11 open11 G11 capture stage11 VDDP VDDP VSS sg13g2_dfrbp_1
xlatch12 G12 open12 capture stage12 VDDP VDDP VSS sg13g2_dfrbp_1
xlatch13 open13 G13 capture stage13 VDDP VDDP VSS sg13g2_dfrbp_1
xlatch14 G14 open14 capture stage14 VDDP VDDP VSS sg13g2_dfrbp_1
xlatch15 open15 G15 capture stage15 VDDP VDDP VSS sg13g2_dfrbp_1
.ends
