* MAETRIM array: the core with estimated wire loads, dropped once the core is extracted

.subckt mt_array WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 RBL VDDA VSS
xcore WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 RBL VDDA VSS maetrim_core

* bitline wire, 16 cells of about 2.5 um at 0.2 fF/um plus the run to the periphery
cbl0 BL0 VSS 12f
cblb0 BLB0 VSS 12f
cbl1 BL1 VSS 12f
cblb1 BLB1 VSS 12f
cbl2 BL2 VSS 12f
cblb2 BLB2 VSS 12f
cbl3 BL3 VSS 12f
cblb3 BLB3 VSS 12f
cbl4 BL4 VSS 12f
cblb4 BLB4 VSS 12f
cbl5 BL5 VSS 12f
cblb5 BLB5 VSS 12f
cbl6 BL6 VSS 12f
cblb6 BLB6 VSS 12f
cbl7 BL7 VSS 12f
cblb7 BLB7 VSS 12f
cbl8 BL8 VSS 12f
cblb8 BLB8 VSS 12f
cbl9 BL9 VSS 12f
cblb9 BLB9 VSS 12f
cbl10 BL10 VSS 12f
cblb10 BLB10 VSS 12f
cbl11 BL11 VSS 12f
cblb11 BLB11 VSS 12f
cbl12 BL12 VSS 12f
cblb12 BLB12 VSS 12f
cbl13 BL13 VSS 12f
cblb13 BLB13 VSS 12f
cbl14 BL14 VSS 12f
cblb14 BLB14 VSS 12f
cbl15 BL15 VSS 12f
cblb15 BLB15 VSS 12f

* word line wire, 17 cells of about 1.6 um at 0.2 fF/um plus the driver stub
cwl0 WL0 VSS 7f
cwl1 WL1 VSS 7f
cwl2 WL2 VSS 7f
cwl3 WL3 VSS 7f
cwl4 WL4 VSS 7f
cwl5 WL5 VSS 7f
cwl6 WL6 VSS 7f
cwl7 WL7 VSS 7f
cwl8 WL8 VSS 7f
cwl9 WL9 VSS 7f
cwl10 WL10 VSS 7f
cwl11 WL11 VSS 7f
cwl12 WL12 VSS 7f
cwl13 WL13 VSS 7f
cwl14 WL14 VSS 7f
cwl15 WL15 VSS 7f

* replica bitline, four cells of wire, and the replica word line stub
crbl RBL VSS 3f
crwl RWL VSS 2f
.ends mt_array
