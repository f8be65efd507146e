* MAETRIM row decoder: two 2-to-4 predecoders, NAND3 rows, word line drivers with clamps

.subckt mt_decoder A0 A1 A2 A3 WLEN CLAMP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* address complements
xa0b A0 A0B VDD VSS mt_inv1
xa1b A1 A1B VDD VSS mt_inv1
xa2b A2 A2B VDD VSS mt_inv1
xa3b A3 A3B VDD VSS mt_inv1

* predecode, low pair and high pair
xnPA0 A0B A1B PA0B VDD VSS mt_nand2
xiPA0 PA0B PA0 VDD VSS mt_inv4
xnPA1 A0 A1B PA1B VDD VSS mt_nand2
xiPA1 PA1B PA1 VDD VSS mt_inv4
xnPA2 A0B A1 PA2B VDD VSS mt_nand2
xiPA2 PA2B PA2 VDD VSS mt_inv4
xnPA3 A0 A1 PA3B VDD VSS mt_nand2
xiPA3 PA3B PA3 VDD VSS mt_inv4
xnPB0 A2B A3B PB0B VDD VSS mt_nand2
xiPB0 PB0B PB0 VDD VSS mt_inv4
xnPB1 A2 A3B PB1B VDD VSS mt_nand2
xiPB1 PB1B PB1 VDD VSS mt_inv4
xnPB2 A2B A3 PB2B VDD VSS mt_nand2
xiPB2 PB2B PB2 VDD VSS mt_inv4
xnPB3 A2 A3 PB3B VDD VSS mt_nand2
xiPB3 PB3B PB3 VDD VSS mt_inv4

* rows, WLEN on the input next to the output because it arrives last
xrow0 WLEN PA0 PB0 WLB0 VDD VSS mt_nand3
xdrv0 WLB0 CLAMP WL0 VDD VSS mt_wldrv
xrow1 WLEN PA1 PB0 WLB1 VDD VSS mt_nand3
xdrv1 WLB1 CLAMP WL1 VDD VSS mt_wldrv
xrow2 WLEN PA2 PB0 WLB2 VDD VSS mt_nand3
xdrv2 WLB2 CLAMP WL2 VDD VSS mt_wldrv
xrow3 WLEN PA3 PB0 WLB3 VDD VSS mt_nand3
xdrv3 WLB3 CLAMP WL3 VDD VSS mt_wldrv
xrow4 WLEN PA0 PB1 WLB4 VDD VSS mt_nand3
xdrv4 WLB4 CLAMP WL4 VDD VSS mt_wldrv
xrow5 WLEN PA1 PB1 WLB5 VDD VSS mt_nand3
xdrv5 WLB5 CLAMP WL5 VDD VSS mt_wldrv
xrow6 WLEN PA2 PB1 WLB6 VDD VSS mt_nand3
xdrv6 WLB6 CLAMP WL6 VDD VSS mt_wldrv
xrow7 WLEN PA3 PB1 WLB7 VDD VSS mt_nand3
xdrv7 WLB7 CLAMP WL7 VDD VSS mt_wldrv
xrow8 WLEN PA0 PB2 WLB8 VDD VSS mt_nand3
xdrv8 WLB8 CLAMP WL8 VDD VSS mt_wldrv
xrow9 WLEN PA1 PB2 WLB9 VDD VSS mt_nand3
xdrv9 WLB9 CLAMP WL9 VDD VSS mt_wldrv
xrow10 WLEN PA2 PB2 WLB10 VDD VSS mt_nand3
xdrv10 WLB10 CLAMP WL10 VDD VSS mt_wldrv
xrow11 WLEN PA3 PB2 WLB11 VDD VSS mt_nand3
xdrv11 WLB11 CLAMP WL11 VDD VSS mt_wldrv
xrow12 WLEN PA0 PB3 WLB12 VDD VSS mt_nand3
xdrv12 WLB12 CLAMP WL12 VDD VSS mt_wldrv
xrow13 WLEN PA1 PB3 WLB13 VDD VSS mt_nand3
xdrv13 WLB13 CLAMP WL13 VDD VSS mt_wldrv
xrow14 WLEN PA2 PB3 WLB14 VDD VSS mt_nand3
xdrv14 WLB14 CLAMP WL14 VDD VSS mt_wldrv
xrow15 WLEN PA3 PB3 WLB15 VDD VSS mt_nand3
xdrv15 WLB15 CLAMP WL15 VDD VSS mt_wldrv
.ends mt_decoder
