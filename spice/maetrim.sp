* MAETRIM macro: 16 words of 16 bits with delay monitor

.subckt maetrim CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 SLEEP TRIM PAD0 PAD1 PAD2 PAD3 GAUGE0 GAUGE1 GAUGE2 GAUGE3 GAUGE4 GAUGE5 GAUGE6 GAUGE7 GAUGE8 GAUGE9 GAUGE10 GAUGE11 GAUGE12 GAUGE13 GAUGE14 GAUGE15 VDD VRET VSS

* power, wake and reset
xpower SLEEP CLK RST VDD VDDP VDDA VRET VSS mt_powerctl

* timing
xcontrol CLK CE WE RST RST RBL RWL WLEN SAE PREB WEN CLKI VDDP VSS mt_control

* address and data registers
xa0 A0 CLKI RST AQ0 VDDP VSS mt_dff
xa1 A1 CLKI RST AQ1 VDDP VSS mt_dff
xa2 A2 CLKI RST AQ2 VDDP VSS mt_dff
xa3 A3 CLKI RST AQ3 VDDP VSS mt_dff
xd0 D0 CLKI RST DQ0 VDDP VSS mt_dff
xd1 D1 CLKI RST DQ1 VDDP VSS mt_dff
xd2 D2 CLKI RST DQ2 VDDP VSS mt_dff
xd3 D3 CLKI RST DQ3 VDDP VSS mt_dff
xd4 D4 CLKI RST DQ4 VDDP VSS mt_dff
xd5 D5 CLKI RST DQ5 VDDP VSS mt_dff
xd6 D6 CLKI RST DQ6 VDDP VSS mt_dff
xd7 D7 CLKI RST DQ7 VDDP VSS mt_dff
xd8 D8 CLKI RST DQ8 VDDP VSS mt_dff
xd9 D9 CLKI RST DQ9 VDDP VSS mt_dff
xd10 D10 CLKI RST DQ10 VDDP VSS mt_dff
xd11 D11 CLKI RST DQ11 VDDP VSS mt_dff
xd12 D12 CLKI RST DQ12 VDDP VSS mt_dff
xd13 D13 CLKI RST DQ13 VDDP VSS mt_dff
xd14 D14 CLKI RST DQ14 VDDP VSS mt_dff
xd15 D15 CLKI RST DQ15 VDDP VSS mt_dff

* rows
xdecoder AQ0 AQ1 AQ2 AQ3 WLEN RST WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDP VSS mt_decoder

* array
xarray WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 RBL VDDA VSS mt_array

* columns
xcol0 BL0 BLB0 PREB WEN DQ0 SAE RST Q0 VDDP VDD VSS mt_colio
xcol1 BL1 BLB1 PREB WEN DQ1 SAE RST Q1 VDDP VDD VSS mt_colio
xcol2 BL2 BLB2 PREB WEN DQ2 SAE RST Q2 VDDP VDD VSS mt_colio
xcol3 BL3 BLB3 PREB WEN DQ3 SAE RST Q3 VDDP VDD VSS mt_colio
xcol4 BL4 BLB4 PREB WEN DQ4 SAE RST Q4 VDDP VDD VSS mt_colio
xcol5 BL5 BLB5 PREB WEN DQ5 SAE RST Q5 VDDP VDD VSS mt_colio
xcol6 BL6 BLB6 PREB WEN DQ6 SAE RST Q6 VDDP VDD VSS mt_colio
xcol7 BL7 BLB7 PREB WEN DQ7 SAE RST Q7 VDDP VDD VSS mt_colio
xcol8 BL8 BLB8 PREB WEN DQ8 SAE RST Q8 VDDP VDD VSS mt_colio
xcol9 BL9 BLB9 PREB WEN DQ9 SAE RST Q9 VDDP VDD VSS mt_colio
xcol10 BL10 BLB10 PREB WEN DQ10 SAE RST Q10 VDDP VDD VSS mt_colio
xcol11 BL11 BLB11 PREB WEN DQ11 SAE RST Q11 VDDP VDD VSS mt_colio
xcol12 BL12 BLB12 PREB WEN DQ12 SAE RST Q12 VDDP VDD VSS mt_colio
xcol13 BL13 BLB13 PREB WEN DQ13 SAE RST Q13 VDDP VDD VSS mt_colio
xcol14 BL14 BLB14 PREB WEN DQ14 SAE RST Q14 VDDP VDD VSS mt_colio
xcol15 BL15 BLB15 PREB WEN DQ15 SAE RST Q15 VDDP VDD VSS mt_colio

* delay monitor, isolated like Q in sleep
xmonitor CLKI TRIM RST PAD0 PAD1 PAD2 PAD3 G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14 G15 VDDP VSS mt_monitor
xg0 G0 RST GAUGE0 VDD VSS mt_qiso
xg1 G1 RST GAUGE1 VDD VSS mt_qiso
xg2 G2 RST GAUGE2 VDD VSS mt_qiso
xg3 G3 RST GAUGE3 VDD VSS mt_qiso
xg4 G4 RST GAUGE4 VDD VSS mt_qiso
xg5 G5 RST GAUGE5 VDD VSS mt_qiso
xg6 G6 RST GAUGE6 VDD VSS mt_qiso
xg7 G7 RST GAUGE7 VDD VSS mt_qiso
xg8 G8 RST GAUGE8 VDD VSS mt_qiso
xg9 G9 RST GAUGE9 VDD VSS mt_qiso
xg10 G10 RST GAUGE10 VDD VSS mt_qiso
xg11 G11 RST GAUGE11 VDD VSS mt_qiso
xg12 G12 RST GAUGE12 VDD VSS mt_qiso
xg13 G13 RST GAUGE13 VDD VSS mt_qiso
xg14 G14 RST GAUGE14 VDD VSS mt_qiso
xg15 G15 RST GAUGE15 VDD VSS mt_qiso
.ends maetrim
