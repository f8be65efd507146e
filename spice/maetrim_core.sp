* MAETRIM core: 16 rows of 18 columns (data 0 to 15, dummy, replica)

* one data column, row 0 nearest the sense amplifiers
.subckt mt_column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL BLB VDD VSS
x0 WL0 BL BLB VDD VSS mt_bitcell
x1 WL1 BL BLB VDD VSS mt_bitcell
x2 WL2 BL BLB VDD VSS mt_bitcell
x3 WL3 BL BLB VDD VSS mt_bitcell
x4 WL4 BL BLB VDD VSS mt_bitcell
x5 WL5 BL BLB VDD VSS mt_bitcell
x6 WL6 BL BLB VDD VSS mt_bitcell
x7 WL7 BL BLB VDD VSS mt_bitcell
x8 WL8 BL BLB VDD VSS mt_bitcell
x9 WL9 BL BLB VDD VSS mt_bitcell
x10 WL10 BL BLB VDD VSS mt_bitcell
x11 WL11 BL BLB VDD VSS mt_bitcell
x12 WL12 BL BLB VDD VSS mt_bitcell
x13 WL13 BL BLB VDD VSS mt_bitcell
x14 WL14 BL BLB VDD VSS mt_bitcell
x15 WL15 BL BLB VDD VSS mt_bitcell
.ends mt_column

* dummy column, far end of every word line, bitlines tied to the rail
.subckt mt_dummycolumn WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS
x0 WL0 VDD VSS mt_dummycell
x1 WL1 VDD VSS mt_dummycell
x2 WL2 VDD VSS mt_dummycell
x3 WL3 VDD VSS mt_dummycell
x4 WL4 VDD VSS mt_dummycell
x5 WL5 VDD VSS mt_dummycell
x6 WL6 VDD VSS mt_dummycell
x7 WL7 VDD VSS mt_dummycell
x8 WL8 VDD VSS mt_dummycell
x9 WL9 VDD VSS mt_dummycell
x10 WL10 VDD VSS mt_dummycell
x11 WL11 VDD VSS mt_dummycell
x12 WL12 VDD VSS mt_dummycell
x13 WL13 VDD VSS mt_dummycell
x14 WL14 VDD VSS mt_dummycell
x15 WL15 VDD VSS mt_dummycell
.ends mt_dummycolumn

* replica column: the bitline is cut after four cells, so C_RBL is about a quarter of C_BL
.subckt mt_replicacolumn RWL RBL VDD VSS
x0 RWL RBL VDD VSS mt_replicacell
x1 RBL VDD VSS mt_replicaoff
x2 RBL VDD VSS mt_replicaoff
x3 RBL VDD VSS mt_replicaoff

* beyond the cut, held off on a bitline tied to the rail
x4 VDD VDD VSS mt_replicaoff
x5 VDD VDD VSS mt_replicaoff
x6 VDD VDD VSS mt_replicaoff
x7 VDD VDD VSS mt_replicaoff
x8 VDD VDD VSS mt_replicaoff
x9 VDD VDD VSS mt_replicaoff
x10 VDD VDD VSS mt_replicaoff
x11 VDD VDD VSS mt_replicaoff
x12 VDD VDD VSS mt_replicaoff
x13 VDD VDD VSS mt_replicaoff
x14 VDD VDD VSS mt_replicaoff
x15 VDD VDD VSS mt_replicaoff
.ends mt_replicacolumn

.subckt maetrim_core WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 RWL BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7 BL8 BLB8 BL9 BLB9 BL10 BLB10 BL11 BLB11 BL12 BLB12 BL13 BLB13 BL14 BLB14 BL15 BLB15 RBL VDDA VSS
xc0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL0 BLB0 VDDA VSS mt_column
xc1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL1 BLB1 VDDA VSS mt_column
xc2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL2 BLB2 VDDA VSS mt_column
xc3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL3 BLB3 VDDA VSS mt_column
xc4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL4 BLB4 VDDA VSS mt_column
xc5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL5 BLB5 VDDA VSS mt_column
xc6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL6 BLB6 VDDA VSS mt_column
xc7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL7 BLB7 VDDA VSS mt_column
xc8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL8 BLB8 VDDA VSS mt_column
xc9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL9 BLB9 VDDA VSS mt_column
xc10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL10 BLB10 VDDA VSS mt_column
xc11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL11 BLB11 VDDA VSS mt_column
xc12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL12 BLB12 VDDA VSS mt_column
xc13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL13 BLB13 VDDA VSS mt_column
xc14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL14 BLB14 VDDA VSS mt_column
xc15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL15 BLB15 VDDA VSS mt_column
xdummy WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA VSS mt_dummycolumn
xreplica RWL RBL VDDA VSS mt_replicacolumn
.ends maetrim_core
