* MAETRIM core columns: data, dummy and replica, shared by the core and the sense bench's column slice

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

* Replica column: three active cells on a bitline over all sixteen rows, so that the replica's share of the
* split's spread falls by the square root of three. Four cells on the same line fired SAE earlier and left a
* smaller split with a wider spread relative to it at ss.
.subckt mt_replicacolumn RWL RBL VDD VSS
x0 RWL RBL VDD VSS mt_replicacell
x1 RWL RBL VDD VSS mt_replicacell
x2 RWL RBL VDD VSS mt_replicacell
x3 RBL VDD VSS mt_replicaoff
x4 RBL VDD VSS mt_replicaoff
x5 RBL VDD VSS mt_replicaoff
x6 RBL VDD VSS mt_replicaoff
x7 RBL VDD VSS mt_replicaoff
x8 RBL VDD VSS mt_replicaoff
x9 RBL VDD VSS mt_replicaoff
x10 RBL VDD VSS mt_replicaoff
x11 RBL VDD VSS mt_replicaoff
x12 RBL VDD VSS mt_replicaoff
x13 RBL VDD VSS mt_replicaoff
x14 RBL VDD VSS mt_replicaoff
x15 RBL VDD VSS mt_replicaoff
.ends mt_replicacolumn
