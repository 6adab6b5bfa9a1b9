* Hoiram row decoder

* address bit, isolation NOR on VDD and latch on VDDP
* The latch is transparent while lat_open is 1. Every PMOS body in this file is on VDD, and
* junction areas assume 0.29 um of diffusion beside each gate.
.subckt hoiram_rowdec_addr a in_iso lat_open lat_open_b al al_b vdd vddp vss
* isolation, a_n = NOR(a, in_iso); in_iso on top, hvt: with the pin low in power-down it alone holds off the stack
XMiso_top a_x in_iso vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* L = 0.18: always-on PMOS, 0.37 against 2.4 nA/um at ff_hot for 0.15 um
XMiso_p a_n a a_x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMiso_n a_n a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMiso_clamp a_n in_iso vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* input transmission gate, on while lat_open is 1
XMpass_n a_n lat_open m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpass_p a_n lat_open_b m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* al = NOT m
XMstore_p al m vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMstore_n al m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* feedback inverter, f = NOT al; L = 0.5 keeps it weak, so the open input gate overrides it
XMfb_p f al vddp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfb_n f al vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* feedback transmission gate, on while lat_open is 0
XMhold_n f lat_open_b m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhold_p f lat_open m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* al_b = NOT al
XMout_p al_b al vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMout_n al_b al vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* predecoded line, y = a AND b
.subckt hoiram_rowdec_pre a b y vdd vddp vss
* y_b = NAND(a, b)
XMnand_pa y_b a vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnand_pb y_b b vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* series pair twice the minimum, to fall as fast as one minimum device
XMnand_na y_b a y_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnand_nb y_s b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* y = NOT y_b; twice the minimum for the eight NAND3 gates and the metal2 line through the slices
XMdrv_p y y_b vddp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMdrv_n y y_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* row slice, placed once a row
* iso_row clamps each wordline low from the top of its PMOS stack and by a second pull-down. The
* top device alone sets the stack's leakage in power-down.
.subckt hoiram_rowdec_slice p q wwl_en rwl_en iso_row wwl rwl vdd vddp vss
* wwl_b = NAND(p, q, wwl_en)
XMw_pp wwl_b p vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMw_pq wwl_b q vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMw_pe wwl_b wwl_en vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* three in series at 3 times the minimum fall about as one minimum device
XMw_np wwl_b p wwl_s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMw_nq wwl_s1 q wwl_s2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMw_ne wwl_s2 wwl_en vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* rwl_b = NAND(p, q, rwl_en)
XMr_pp rwl_b p vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMr_pq rwl_b q vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMr_pe rwl_b rwl_en vddp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMr_np rwl_b p rwl_s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMr_nq rwl_s1 q rwl_s2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMr_ne rwl_s2 rwl_en vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* WWL last stage: hvt top device, which leaks least in power-down; wider than the switching device,
* since an hvt device drives less at the same width
XMwwl_top wwl_x iso_row vdd vdd sky130_fd_pr__pfet_01v8_hvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 4 um since the first pattern runs (the note on the clock delay chain), for sixteen cells' write gates
XMwwl_p wwl wwl_b wwl_x vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMwwl_n wwl wwl_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMwwl_clamp wwl iso_row vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* RWL last stage: its rise sets the read access. Top device a regular PMOS with L = 0.18, for its leakage
* in power-down. Both 8 um, because at 12 um every read's switching energy took active power that the
* drawn blocks' wiring needs, so the 12 ns read access stretch target is let go (an lvt switching
* device was faster still but cost 0.5 uW of active power)
XMrwl_top rwl_x iso_row vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMrwl_p rwl rwl_b rwl_x vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMrwl_n rwl rwl_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMrwl_clamp rwl iso_row vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

.subckt hoiram_rowdec a0 a1 a2 a3 in_iso lat_open lat_open_b wwl_en rwl_en iso_row
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vdd vddp vss

* address isolation and latches
Xa0 a0 in_iso lat_open lat_open_b al0 al0_b vdd vddp vss hoiram_rowdec_addr
Xa1 a1 in_iso lat_open lat_open_b al1 al1_b vdd vddp vss hoiram_rowdec_addr
Xa2 a2 in_iso lat_open lat_open_b al2 al2_b vdd vddp vss hoiram_rowdec_addr
Xa3 a3 in_iso lat_open lat_open_b al3 al3_b vdd vddp vss hoiram_rowdec_addr

* predecoders: p from A1 A0, q from A3 A2
Xp0 al0_b al1_b p0 vdd vddp vss hoiram_rowdec_pre
Xp1 al0 al1_b p1 vdd vddp vss hoiram_rowdec_pre
Xp2 al0_b al1 p2 vdd vddp vss hoiram_rowdec_pre
Xp3 al0 al1 p3 vdd vddp vss hoiram_rowdec_pre
Xq0 al2_b al3_b q0 vdd vddp vss hoiram_rowdec_pre
Xq1 al2 al3_b q1 vdd vddp vss hoiram_rowdec_pre
Xq2 al2_b al3 q2 vdd vddp vss hoiram_rowdec_pre
Xq3 al2 al3 q3 vdd vddp vss hoiram_rowdec_pre

* rows, row k on p(k mod 4) and q(k div 4)
Xrow0 p0 q0 wwl_en rwl_en iso_row wwl0 rwl0 vdd vddp vss hoiram_rowdec_slice
Xrow1 p1 q0 wwl_en rwl_en iso_row wwl1 rwl1 vdd vddp vss hoiram_rowdec_slice
Xrow2 p2 q0 wwl_en rwl_en iso_row wwl2 rwl2 vdd vddp vss hoiram_rowdec_slice
Xrow3 p3 q0 wwl_en rwl_en iso_row wwl3 rwl3 vdd vddp vss hoiram_rowdec_slice
Xrow4 p0 q1 wwl_en rwl_en iso_row wwl4 rwl4 vdd vddp vss hoiram_rowdec_slice
Xrow5 p1 q1 wwl_en rwl_en iso_row wwl5 rwl5 vdd vddp vss hoiram_rowdec_slice
Xrow6 p2 q1 wwl_en rwl_en iso_row wwl6 rwl6 vdd vddp vss hoiram_rowdec_slice
Xrow7 p3 q1 wwl_en rwl_en iso_row wwl7 rwl7 vdd vddp vss hoiram_rowdec_slice
Xrow8 p0 q2 wwl_en rwl_en iso_row wwl8 rwl8 vdd vddp vss hoiram_rowdec_slice
Xrow9 p1 q2 wwl_en rwl_en iso_row wwl9 rwl9 vdd vddp vss hoiram_rowdec_slice
Xrow10 p2 q2 wwl_en rwl_en iso_row wwl10 rwl10 vdd vddp vss hoiram_rowdec_slice
Xrow11 p3 q2 wwl_en rwl_en iso_row wwl11 rwl11 vdd vddp vss hoiram_rowdec_slice
Xrow12 p0 q3 wwl_en rwl_en iso_row wwl12 rwl12 vdd vddp vss hoiram_rowdec_slice
Xrow13 p1 q3 wwl_en rwl_en iso_row wwl13 rwl13 vdd vddp vss hoiram_rowdec_slice
Xrow14 p2 q3 wwl_en rwl_en iso_row wwl14 rwl14 vdd vddp vss hoiram_rowdec_slice
Xrow15 p3 q3 wwl_en rwl_en iso_row wwl15 rwl15 vdd vddp vss hoiram_rowdec_slice

.ends
