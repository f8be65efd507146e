* MAETRIM sleep, wake and the reset synchronizer, all on the always-on VDD

.subckt mt_powerctl SLEEP CLK RST VDD VDDP VDDA VRET VSS

* sleep and its two delayed copies
xs1 SLEEP SB VDD VSS mt_inv1
xs2 SB S VDD VSS mt_inv1
xd1a S SD1A VDD VSS mt_dly
xd1b SD1A SD1 VDD VSS mt_dly
xd2a SD1 SD2A VDD VSS mt_dly
xd2b SD2A SD2B VDD VSS mt_dly
xd2c SD2B SD2C VDD VSS mt_dly
xd2d SD2C SD2 VDD VSS mt_dly

* break-before-make: switches turn off on S alone and turn on only once both copies agree
xrsb S SD1 RSB VDD VSS mt_nand2
xdis RSB DIS VDD VSS mt_inv1
xhs S SD1 HS VDD VSS mt_nor2
xhsb HS HSB VDD VSS mt_inv4
xhl S SD2 HL VDD VSS mt_nor2
xhlb HL HLB VDD VSS mt_inv16
xsw HSB HLB DIS HSB RSB VDD VDDP VDDA VRET VSS mt_power

* two-flop synchronizer on CLK releases the reset and the word line clamps
xck1 CLK CKB VDD VSS mt_inv1
xck2 CKB CKA VDD VSS mt_inv1
xff1 VDD CKA S Q1 VDD VSS mt_dff
xff2 Q1 CKA S Q2 VDD VSS mt_dff
xr1 Q2 R1 VDD VSS mt_inv1
xr2 R1 R2 VDD VSS mt_inv4
xr3 R2 RST VDD VSS mt_inv16
.ends mt_powerctl
