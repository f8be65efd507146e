* MAETRIM read and write timing

.subckt mt_control CLK CE WE RST CLAMP RBL RWL WLEN SAE PREB WEN CLKI VDD VSS

* clock tree for about 25 registers
xclkb CLK CLKB VDD VSS mt_inv1
xclki CLKB CLKI VDD VSS mt_inv4

* access registers
xce CE CLKI RST CEQ VDD VSS mt_dff
xwe WE CLKI RST WEQ VDD VSS mt_dff
xweb WEQ WEQB VDD VSS mt_inv1

* decoder copy: register, complement, predecode and a margin stage
xcp1 CLKI CP1 VDD VSS mt_inv1
xcp2 CP1 CP2 VDD VSS mt_inv1
xcp3 CP2 VSS CP3 VDD VSS mt_nor2
xcp4 CP3 CP4 VDD VSS mt_inv1
xcp5 CP4 VDD CP5 VDD VSS mt_nand2
xcp6 CP5 CP6 VDD VSS mt_inv4
xcp7 CP6 DCLK VDD VSS mt_dly

* word line enable, cut by the replica bitline itself so that the bitlines stop near the sensed split
xwlen DCLK CEQ RBL WLENB VDD VSS mt_nand3
xwlenbuf WLENB WLEN VDD VSS mt_inv4

* replica word line, reads only
xrwln WLEN WEQB RWLB VDD VSS mt_nand2
xrwl RWLB CLAMP RWL VDD VSS mt_wldrv

* replica bitline precharge, trip gate and SAE driver. The trip gate is a NOR with the reset, whose
* series pull-up matches an inverter of the first size: SAE is held low under reset, so that the sense
* amplifiers stay precharged while VDDP rises at wake instead of firing on equal bitlines.
xrpre PREB RBL RBL VDD mt_precharge
xtrip RBL RST TRIP VDD VSS mt_nor2
xsaeb TRIP SAEB VDD VSS mt_inv4
xsae SAEB SAE VDD VSS mt_inv16

* precharge while CLK is low, and only once the word line enable has fallen
xwlend WLEN WLEND VDD VSS mt_dly
xpre CLKI WLEND PRE VDD VSS mt_nor2
xpreb PRE PREB VDD VSS mt_inv4

* write drivers follow the word line enable
xwenb WLEN WEQ WENB VDD VSS mt_nand2
xwen WENB WEN VDD VSS mt_inv16
.ends mt_control
