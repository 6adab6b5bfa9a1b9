* hoiram_bitcell

.subckt hoiram_bitcell wbl rbl wwl rwl fcs1 fcs2 q qb vdd vss

* QB side: M1 pull-up, M2 feedback cut, M4 pull-down
* M1 minimum width and 0.5 um long: weak, so M2 and M4 take QB low early in write 1 and M8 then lifts Q;
* its gate, 0.21 um2 on Q, which only M7 charges during write 1, stays small at that width
XM1 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1 ps=1
* M2 lvt and short: it only switches, so its threshold and its shift matter little; 0.45 um wide, because
* its 16 gates are most of FCS2, which every read and every write of 0 swings (doc/notes/active_power.rst)
XM2 qb fcs2 vqb vss sky130_fd_pr__nfet_01v8_lvt w=0.45 l=0.15 ad=0.1305 as=0.0473 pd=1.03 ps=0.21
* M4 lvt, wide and long: Q reaches only VDD minus the M7 threshold during write 1
XM4 vqb q vss vss sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.5 ad=0.21 as=0.58 pd=0.21 ps=2.58

* Q side: M8 pull-up, M6 feedback cut, M5 pull-down
XM8 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1 ps=1
* M6 wide so that the stack holds Q low against M7 in a masked column, and 0.35 um long
* because its 16 gates on FCS1 set most of the write energy
XM6 q fcs1 vq vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.35 ad=0.58 as=0.21 pd=2.58 ps=0.21
* M5 short: its gate loads QB, which M4 must discharge during write 1
XM5 vq qb vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.105 as=0.29 pd=0.21 ps=1.58

* write port
XM7 q wwl wbl vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.5 ad=0.348 as=0.348 pd=1.78 ps=1.78

* read port on VQB, sharing the M2-M4 diffusion
XM3 rbl rwl vqb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.0882 pd=1.42 ps=0.21

.ends
