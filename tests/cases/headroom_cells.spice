* Test input for scripts/headroom_loads.py: a block of two inverters through a child cell

.subckt leaf a y vdd vss
XMp y a mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Rtop mid vdd 1
.ends

.subckt block in out vdd vss
Xfirst in half vdd vss leaf
Xsecond half out vdd vss leaf
Cwire half vss 1f
.ends

.subckt other x vss
Cx x inner 1f
Cy inner vss 1f
.ends
