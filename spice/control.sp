* MAETRIM read and write timing

.subckt mt_control CLK CE WE RST CLAMP RBL RWL WLEN SAE PREB WEN CLKI SUPPLY VSS

* ammeter for the energy breakdown
vcurrent SUPPLY VDD 0

* clock tree for about 25 registers
xclkb CLK CLKB VDD VSS mt_inv1
xclki CLKB CLKI VDD VSS mt_inv4

* clock wire to the registers across the macro, about 60 um at 0.2 fF/um
cclki CLKI VSS 12f

* SAE, PREB and WEN from this block to the first column, about 10 um
csae SAE VSS 2f
cpreb PREB VSS 2f
cwen WEN VSS 2f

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

* Word line enable, which is also the supply rail of the row drivers. The trip pulls it down, and the
* selected word line with it, one stage after RBL crosses the trip point. CLKI ends a write at the clock
* fall, before the precharge releases the trip.
xwlen DCLK CEQ CLKI WLENB VDD VSS mt_nand3
xwlenrail TRIP WLENB WLEN VDD VSS mt_wlen

* replica word line, reads only
xrwln WLEN WEQB RWLB VDD VSS mt_nand2
xrwl RWLB CLAMP WLEN RWL VSS mt_wldrvp

* Replica bitline precharge, one side of a column's, trip gate and SAE driver. The reset holds SAE
* low in the second stage, so that the sense amplifiers stay precharged while VDDP rises at wake
* instead of firing on equal bitlines, and the trip gate stays a single skewed inverter.
xrpre PREB RBL VDD VDD mt_precharge
xtrip RBL TRIP VDD VSS mt_trip
xrstb RST RSTB VDD VSS mt_inv1
xsaeb TRIP RSTB SAEB VDD VSS mt_nand2x4

* two four-unit drivers for 16 tails and resets: SAE fires after the word line is cut, so its edge
* sets no split
xsae1 SAEB SAE VDD VSS mt_inv4
xsae2 SAEB SAE VDD VSS mt_inv4

* precharge while CLK is low, and only once the word line enable has fallen
xwlend WLEN WLEND VDD VSS mt_dly
xpre CLKI WLEND PRE VDD VSS mt_nor2
xpreb PRE PREB VDD VSS mt_inv4

* Write drivers. WEN rises with the decoder copy (CP6), a delay stage ahead of the word line enable, so
* the driver holds its bitline low before the word line opens and the far bitline no longer dips as in a
* read. It falls only after WLEN has fallen, so the driver still lets go after the word line.
* minimum NAND3, CP6 on its bottom input, to load the decoder copy as little as possible
xwene CLKI CEQ CP6 WENE VDD VSS mt_nand3

* minimum gates: WENX is high from CP6 until WLEN falls, and drives only the NAND2 below
xwenn WLEN WLENN VDD VSS mt_inv1
xwenx WENE WLENN WENX VDD VSS mt_nand2

* four units for the sixteen-unit input, sixteen units for the 32 driver gates of 2 um; a second
* sixteen-unit inverter made the edge later, since the NAND2 then drives twice the input
xwenb WENX WEQ WENB VDD VSS mt_nand2x4
xwen WENB WEN VDD VSS mt_inv16
.ends mt_control
