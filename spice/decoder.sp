* MAETRIM row decoder: two 2-to-4 predecoders, NAND3 rows, word line drivers with clamps

.subckt mt_decoder A0 A1 A2 A3 WLEN CLAMP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 SUPPLY VSS

* ammeter for the energy breakdown
vcurrent SUPPLY VDD 0

* address complements
xa0b A0 A0B VDD VSS mt_inv1
xa1b A1 A1B VDD VSS mt_inv1
xa2b A2 A2B VDD VSS mt_inv1
xa3b A3 A3B VDD VSS mt_inv1

* predecode, low pair and high pair; unit drivers, since WLEN arrives well after the lines
xnPA0 A0B A1B PA0B VDD VSS mt_nand2
xiPA0 PA0B PA0 VDD VSS mt_inv1
xnPA1 A0 A1B PA1B VDD VSS mt_nand2
xiPA1 PA1B PA1 VDD VSS mt_inv1
xnPA2 A0B A1 PA2B VDD VSS mt_nand2
xiPA2 PA2B PA2 VDD VSS mt_inv1
xnPA3 A0 A1 PA3B VDD VSS mt_nand2
xiPA3 PA3B PA3 VDD VSS mt_inv1
xnPB0 A2B A3B PB0B VDD VSS mt_nand2
xiPB0 PB0B PB0 VDD VSS mt_inv1
xnPB1 A2 A3B PB1B VDD VSS mt_nand2
xiPB1 PB1B PB1 VDD VSS mt_inv1
xnPB2 A2B A3 PB2B VDD VSS mt_nand2
xiPB2 PB2B PB2 VDD VSS mt_inv1
xnPB3 A2 A3 PB3B VDD VSS mt_nand2
xiPB3 PB3B PB3 VDD VSS mt_inv1

* predecode wire, the height of 16 rows (about 40 um) at 0.2 fF/um
cpa0 PA0 VSS 8f
cpa1 PA1 VSS 8f
cpa2 PA2 VSS 8f
cpa3 PA3 VSS 8f
cpb0 PB0 VSS 8f
cpb1 PB1 VSS 8f
cpb2 PB2 VSS 8f
cpb3 PB3 VSS 8f

* word line enable and driver rail along the 16 drivers, as a predecode line
cwlen WLEN VSS 8f

* Rows, WLEN on the input next to the output because it arrives last. WLEN is also the supply rail of the
* drivers, so the selected word line falls with it on the trip.
xrow0 WLEN PA0 PB0 WLB0 VDD VSS mt_nand3
xdrv0 WLB0 CLAMP WLEN WL0 VSS mt_wldrvp
xrow1 WLEN PA1 PB0 WLB1 VDD VSS mt_nand3
xdrv1 WLB1 CLAMP WLEN WL1 VSS mt_wldrvp
xrow2 WLEN PA2 PB0 WLB2 VDD VSS mt_nand3
xdrv2 WLB2 CLAMP WLEN WL2 VSS mt_wldrvp
xrow3 WLEN PA3 PB0 WLB3 VDD VSS mt_nand3
xdrv3 WLB3 CLAMP WLEN WL3 VSS mt_wldrvp
xrow4 WLEN PA0 PB1 WLB4 VDD VSS mt_nand3
xdrv4 WLB4 CLAMP WLEN WL4 VSS mt_wldrvp
xrow5 WLEN PA1 PB1 WLB5 VDD VSS mt_nand3
xdrv5 WLB5 CLAMP WLEN WL5 VSS mt_wldrvp
xrow6 WLEN PA2 PB1 WLB6 VDD VSS mt_nand3
xdrv6 WLB6 CLAMP WLEN WL6 VSS mt_wldrvp
xrow7 WLEN PA3 PB1 WLB7 VDD VSS mt_nand3
xdrv7 WLB7 CLAMP WLEN WL7 VSS mt_wldrvp
xrow8 WLEN PA0 PB2 WLB8 VDD VSS mt_nand3
xdrv8 WLB8 CLAMP WLEN WL8 VSS mt_wldrvp
xrow9 WLEN PA1 PB2 WLB9 VDD VSS mt_nand3
xdrv9 WLB9 CLAMP WLEN WL9 VSS mt_wldrvp
xrow10 WLEN PA2 PB2 WLB10 VDD VSS mt_nand3
xdrv10 WLB10 CLAMP WLEN WL10 VSS mt_wldrvp
xrow11 WLEN PA3 PB2 WLB11 VDD VSS mt_nand3
xdrv11 WLB11 CLAMP WLEN WL11 VSS mt_wldrvp
xrow12 WLEN PA0 PB3 WLB12 VDD VSS mt_nand3
xdrv12 WLB12 CLAMP WLEN WL12 VSS mt_wldrvp
xrow13 WLEN PA1 PB3 WLB13 VDD VSS mt_nand3
xdrv13 WLB13 CLAMP WLEN WL13 VSS mt_wldrvp
xrow14 WLEN PA2 PB3 WLB14 VDD VSS mt_nand3
xdrv14 WLB14 CLAMP WLEN WL14 VSS mt_wldrvp
xrow15 WLEN PA3 PB3 WLB15 VDD VSS mt_nand3
xdrv15 WLB15 CLAMP WLEN WL15 VSS mt_wldrvp
.ends mt_decoder
