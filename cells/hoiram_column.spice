* hoiram_column

.subckt hoiram_column din dout in_iso lat_open lat_open_b pre_b rd_cut wr_en wr0 run_col
+ dq_open dq_open_b
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdd vddp vss
.include hoiram_bitcell.spice

* DIN isolation, NOR(din, in_iso) on VDD
* The pin sees only these two gates, and the latch below sees 0 while the rail is not good
* hvt top device: with the pin low in power-down it alone holds off the stack
XMiso_pa din_x in_iso vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMiso_pb din_n din din_x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMiso_na din_n din vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMiso_nb din_n in_iso vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* data latch, holds NOT din at d_m
XMdl_in_n din_n lat_open d_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdl_in_p din_n lat_open_b d_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdl_fwd_p d d_m vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdl_fwd_n d d_m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long feedback inverter, so the input gate overrides it while open
XMdl_fb_p d_f d vddp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdl_fb_n d_f d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdl_hold_n d_f lat_open_b d_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdl_hold_p d_f lat_open d_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdl_out_p db d vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdl_out_n db d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WBL driver, NAND(wr_en, db)
XMwbl_pa wbl wr_en vddp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMwbl_pb wbl db vddp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wide pull-down, because M7 must take Q low against M8 through this stack
XMwbl_na wbl wr_en wbl_x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMwbl_nb wbl_x db vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FCS1 clamp stage on VDD, NAND(d, wr_en, run_col)
* run_col sits at the foot of the stack, so a floating periphery input draws nothing in power-down
XMfcs1_pr fcs1 run_col vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfcs1_pw fcs1 wr_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfcs1_pd fcs1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2 um pull-downs discharge the 16 M6 gates of 2 um by 0.35 um
XMfcs1_nd fcs1 d fcs1_x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfcs1_nw fcs1_x wr_en fcs1_y vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfcs1_nr fcs1_y run_col vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FCS2 clamp stage on VDD, cut on reads and on writes of 0
XMfcs2_pr fcs2 run_col vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfcs2_pc fcs2_x rd_cut vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfcs2_pw fcs2 wr0 fcs2_x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfcs2_pd fcs2 db fcs2_x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfcs2_nc fcs2 rd_cut fcs2_y vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfcs2_nw fcs2 wr0 fcs2_z vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfcs2_nd fcs2_z db fcs2_y vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMfcs2_nr fcs2_y run_col vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* RBL precharge and keeper
XMpre rbl pre_b vddp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long keeper holds RBL against 15 leaking cells and loses to one reading cell
XMkeep rbl sense vddp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* skewed sense inverter
* strong PMOS and long NMOS trip well above VDD/2, so a small RBL drop reads
XMsense_p sense rbl vddp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsense_n sense rbl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output latch on VDD, transparent while dq_open is 1
* always-on PMOS are 0.18 um long for leakage in power-down
XMol_in_n sense dq_open dlat_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMol_in_p sense dq_open_b dlat_m vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMol_fwd_p dlat_b dlat_m vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMol_fwd_n dlat_b dlat_m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMol_fb_p dlat_f dlat_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMol_fb_n dlat_f dlat_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMol_hold_n dlat_f dq_open_b dlat_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMol_hold_p dlat_f dq_open dlat_m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DOUT driver into 20 fF
XMout_p dout dlat_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMout_n dout dlat_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* cells
Xcell0 wbl rbl wwl0 rwl0 fcs1 fcs2 q0 qb0 vdd vss hoiram_bitcell
Xcell1 wbl rbl wwl1 rwl1 fcs1 fcs2 q1 qb1 vdd vss hoiram_bitcell
Xcell2 wbl rbl wwl2 rwl2 fcs1 fcs2 q2 qb2 vdd vss hoiram_bitcell
Xcell3 wbl rbl wwl3 rwl3 fcs1 fcs2 q3 qb3 vdd vss hoiram_bitcell
Xcell4 wbl rbl wwl4 rwl4 fcs1 fcs2 q4 qb4 vdd vss hoiram_bitcell
Xcell5 wbl rbl wwl5 rwl5 fcs1 fcs2 q5 qb5 vdd vss hoiram_bitcell
Xcell6 wbl rbl wwl6 rwl6 fcs1 fcs2 q6 qb6 vdd vss hoiram_bitcell
Xcell7 wbl rbl wwl7 rwl7 fcs1 fcs2 q7 qb7 vdd vss hoiram_bitcell
Xcell8 wbl rbl wwl8 rwl8 fcs1 fcs2 q8 qb8 vdd vss hoiram_bitcell
Xcell9 wbl rbl wwl9 rwl9 fcs1 fcs2 q9 qb9 vdd vss hoiram_bitcell
Xcell10 wbl rbl wwl10 rwl10 fcs1 fcs2 q10 qb10 vdd vss hoiram_bitcell
Xcell11 wbl rbl wwl11 rwl11 fcs1 fcs2 q11 qb11 vdd vss hoiram_bitcell
Xcell12 wbl rbl wwl12 rwl12 fcs1 fcs2 q12 qb12 vdd vss hoiram_bitcell
Xcell13 wbl rbl wwl13 rwl13 fcs1 fcs2 q13 qb13 vdd vss hoiram_bitcell
Xcell14 wbl rbl wwl14 rwl14 fcs1 fcs2 q14 qb14 vdd vss hoiram_bitcell
Xcell15 wbl rbl wwl15 rwl15 fcs1 fcs2 q15 qb15 vdd vss hoiram_bitcell

.ends
