* A short column in the form of the run folder's cells.spice, for the power split's tests
.subckt hoiram_column_load din dout pre_b vdd vddp vss
XMiso_pa din_x pre_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMfcs1_pr fcs1 din vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMpre rbl pre_b vddp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMsense_n sense rbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
Xcell0 wbl rbl fcs1 q0 qb0 vdd vss hoiram_bitcell
Cwrbl rbl vss 14.5f
.ends hoiram_column_load
