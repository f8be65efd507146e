Bitline split at sense enable on a column slice
.include $header
.include $netlist
.include $stdcells
.include $root/spice/control.sp
.include $root/spice/decoder.sp
.include $root/spice/column.sp
.include $root/spice/core_columns.sp

.param period=10n

* supply ramp, reset held through it
vdd vdd 0 pwl(0 0 1n {vdd})
vss vss 0 0

* inputs through kit buffers, writing 1 to row 0 at the first edge and reading it at the second
vclock clock_source 0 pulse(0 {vdd} {0.5*period} 50p 50p {0.5*period-50p} {period})
vreset reset_source 0 pwl(0 {vdd} {0.3*period} {vdd} {0.3*period+50p} 0)
venable enable_source 0 {vdd}
vwrite write_source 0 pwl(0 {vdd} {period} {vdd} {period+50p} 0)
vdata data_source 0 {vdd}
vaddress address_source 0 0
xclock CLK clock_source vdd vss sg13g2_buf_2
xreset RST reset_source vdd vss sg13g2_buf_2
xenable CE enable_source vdd vss sg13g2_buf_2
xwrite WE write_source vdd vss sg13g2_buf_2
xdata D data_source vdd vss sg13g2_buf_2
xaddress A address_source vdd vss sg13g2_buf_2

* timing chain, registers and decoder
xcontrol CLK CE WE RST RST RBL RWL WLEN SAE PREB WEN CLKI vdd vss mt_control
xa0 A CLKI RST AQ0 vdd vss mt_dff
xa1 A CLKI RST AQ1 vdd vss mt_dff
xa2 A CLKI RST AQ2 vdd vss mt_dff
xa3 A CLKI RST AQ3 vdd vss mt_dff
xd D CLKI RST DQ vdd vss mt_dff
xdecoder AQ0 AQ1 AQ2 AQ3 WLEN RST WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 vdd vss mt_decoder

* Replica column and one data column, schematic cells with the wire that the extracted core gives its lines
xreplica RWL RBL vdd vss mt_replicacolumn
crbl RBL vss 17.6f
crwl RWL vss 2.6f

xcolumn WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL BLB vdd vss mt_column
cbl BL vss 17.5f
cblb BLB vss 17.5f
cwl0 WL0 vss 4.5f
cwl1 WL1 vss 4.5f
cwl2 WL2 vss 4.5f
cwl3 WL3 vss 4.5f
cwl4 WL4 vss 4.5f
cwl5 WL5 vss 4.5f
cwl6 WL6 vss 4.5f
cwl7 WL7 vss 4.5f
cwl8 WL8 vss 4.5f
cwl9 WL9 vss 4.5f
cwl10 WL10 vss 4.5f
cwl11 WL11 vss 4.5f
cwl12 WL12 vss 4.5f
cwl13 WL13 vss 4.5f
cwl14 WL14 vss 4.5f
cwl15 WL15 vss 4.5f

* the other 15 data cells and the dummy cell on row 0
xrow0 WL0 vdd vss mt_dummycell
xrow1 WL0 vdd vss mt_dummycell
xrow2 WL0 vdd vss mt_dummycell
xrow3 WL0 vdd vss mt_dummycell
xrow4 WL0 vdd vss mt_dummycell
xrow5 WL0 vdd vss mt_dummycell
xrow6 WL0 vdd vss mt_dummycell
xrow7 WL0 vdd vss mt_dummycell
xrow8 WL0 vdd vss mt_dummycell
xrow9 WL0 vdd vss mt_dummycell
xrow10 WL0 vdd vss mt_dummycell
xrow11 WL0 vdd vss mt_dummycell
xrow12 WL0 vdd vss mt_dummycell
xrow13 WL0 vdd vss mt_dummycell
xrow14 WL0 vdd vss mt_dummycell
xrow15 WL0 vdd vss mt_dummycell

* column periphery, and the other 15 columns as loads on its controls
xcolio BL BLB PREB WEN DQ SAE RST Q vdd vdd vss mt_colio
xqload q_load Q vdd vss sg13g2_inv_1
cqload Q vss 20f

* the other 15 columns' share of the SAE, PREB and WEN wire
csaeload SAE vss 6f
cpreload PREB vss 6f
cwenload WEN vss 6f
xpre1 PREB vdd vdd vdd mt_precharge
xwd1 WEN vss vdd vdd vdd vss mt_writedrv
xsa1 SAE vdd vdd outp1 outn1 vdd vss mt_strongarm
xpre2 PREB vdd vdd vdd mt_precharge
xwd2 WEN vss vdd vdd vdd vss mt_writedrv
xsa2 SAE vdd vdd outp2 outn2 vdd vss mt_strongarm
xpre3 PREB vdd vdd vdd mt_precharge
xwd3 WEN vss vdd vdd vdd vss mt_writedrv
xsa3 SAE vdd vdd outp3 outn3 vdd vss mt_strongarm
xpre4 PREB vdd vdd vdd mt_precharge
xwd4 WEN vss vdd vdd vdd vss mt_writedrv
xsa4 SAE vdd vdd outp4 outn4 vdd vss mt_strongarm
xpre5 PREB vdd vdd vdd mt_precharge
xwd5 WEN vss vdd vdd vdd vss mt_writedrv
xsa5 SAE vdd vdd outp5 outn5 vdd vss mt_strongarm
xpre6 PREB vdd vdd vdd mt_precharge
xwd6 WEN vss vdd vdd vdd vss mt_writedrv
xsa6 SAE vdd vdd outp6 outn6 vdd vss mt_strongarm
xpre7 PREB vdd vdd vdd mt_precharge
xwd7 WEN vss vdd vdd vdd vss mt_writedrv
xsa7 SAE vdd vdd outp7 outn7 vdd vss mt_strongarm
xpre8 PREB vdd vdd vdd mt_precharge
xwd8 WEN vss vdd vdd vdd vss mt_writedrv
xsa8 SAE vdd vdd outp8 outn8 vdd vss mt_strongarm
xpre9 PREB vdd vdd vdd mt_precharge
xwd9 WEN vss vdd vdd vdd vss mt_writedrv
xsa9 SAE vdd vdd outp9 outn9 vdd vss mt_strongarm
xpre10 PREB vdd vdd vdd mt_precharge
xwd10 WEN vss vdd vdd vdd vss mt_writedrv
xsa10 SAE vdd vdd outp10 outn10 vdd vss mt_strongarm
xpre11 PREB vdd vdd vdd mt_precharge
xwd11 WEN vss vdd vdd vdd vss mt_writedrv
xsa11 SAE vdd vdd outp11 outn11 vdd vss mt_strongarm
xpre12 PREB vdd vdd vdd mt_precharge
xwd12 WEN vss vdd vdd vdd vss mt_writedrv
xsa12 SAE vdd vdd outp12 outn12 vdd vss mt_strongarm
xpre13 PREB vdd vdd vdd mt_precharge
xwd13 WEN vss vdd vdd vdd vss mt_writedrv
xsa13 SAE vdd vdd outp13 outn13 vdd vss mt_strongarm
xpre14 PREB vdd vdd vdd mt_precharge
xwd14 WEN vss vdd vdd vdd vss mt_writedrv
xsa14 SAE vdd vdd outp14 outn14 vdd vss mt_strongarm
xpre15 PREB vdd vdd vdd mt_precharge
xwd15 WEN vss vdd vdd vdd vss mt_writedrv
xsa15 SAE vdd vdd outp15 outn15 vdd vss mt_strongarm

.save v(BL) v(BLB) v(SAE) v(Q)
.end
