.subckt bias en ib_cmp ib_ota ib_cp ib_reg vdd vss
.ends
.subckt regulator en regulate preset ib vddc vdd vss
.ends
.subckt osc_core vref band0 band1 band2 en ib_cmp ib_ota phi phib vdd vss
.ends
.subckt level_shifter in inb out vdd vss
.ends
.subckt out_buffer in out vdd vss
.ends
