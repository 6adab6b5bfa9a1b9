Hoiram row decoder alone, rows 0, 5, 10 and 15 raised and lowered from the address pins

.param vdd=1.2
.param edge=200p

* supplies, the gated rail fed directly
vsupply vdd 0 {vdd}
vgated vddp 0 {vdd}

* row decoder
xdut a0 a1 a2 a3 in_iso lat_open lat_open_b wwl_en rwl_en iso_row
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdd vddp 0 hoiram_rowdec

* cycles of 80 ns for rows 0, 5, 10 and 15, each timed from its latch closing (first at 30 ns): latch
* open from -25 to 2 ns, WWL window from 5 to 25 ns, RWL window from 27 to 47 ns, each window shorter than
* the macro's at 5 MHz
vlat lat_src 0 pulse(0 {vdd} 5n {edge} {edge} 27n 80n)
rlat lat_src lat_open 1k
vlatb latb_src 0 pulse({vdd} 0 5n {edge} {edge} 27n 80n)
rlatb latb_src lat_open_b 1k
vwen wen_src 0 pulse(0 {vdd} 35n {edge} {edge} 20n 80n)
rwen wen_src wwl_en 1k
vren ren_src 0 pulse(0 {vdd} 57n {edge} {edge} 20n 80n)
rren ren_src rwl_en 1k

* Change the address 35 ns after its latch closes, in the read window, so the latch must hold the row
va0 a0_src 0 pwl(0 0 65n 0 65.2n {vdd} 145n {vdd} 145.2n 0 225n 0 225.2n {vdd})
ra0 a0_src a0 1k
va1 a1_src 0 pwl(0 0 145n 0 145.2n {vdd})
ra1 a1_src a1 1k
va2 a2_src 0 pwl(0 0 65n 0 65.2n {vdd} 145n {vdd} 145.2n 0 225n 0 225.2n {vdd})
ra2 a2_src a2 1k
va3 a3_src 0 pwl(0 0 145n 0 145.2n {vdd})
ra3 a3_src a3 1k

* clamps released, inputs not isolated
viso iso_src 0 0
riso iso_src in_iso 1k
vclamp clamp_src 0 0
rclamp clamp_src iso_row 1k

* array load at the far end of a wordline: sixteen cells' access gates and the array's extracted wire
* (2.0 fF of WWL and 2.2 fF of RWL a column)
.subckt write_row line
xgate 0 line 0 0 sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.5 ad=0.348 as=0.348 pd=1.78 ps=1.78 m=16
cwire line 0 32f
.ends
.subckt read_row line
xgate 0 line 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.0882 pd=1.42 ps=0.21 m=16
cwire line 0 35.2f
.ends

* selected rows
xload_wwl0 wwl0 write_row
xload_wwl5 wwl5 write_row
xload_wwl10 wwl10 write_row
xload_wwl15 wwl15 write_row
xload_rwl0 rwl0 read_row
xload_rwl5 rwl5 read_row
xload_rwl10 rwl10 read_row
xload_rwl15 rwl15 read_row

* Load each unselected row with a capacitor equal to the array load: sixteen gates took 57.7 fF (WWL)
* and 15.3 fF (RWL) of charge over a 0 to 1.2 V step at tt, plus the wire
cwwl1 wwl1 0 90f
cwwl2 wwl2 0 90f
cwwl3 wwl3 0 90f
cwwl4 wwl4 0 90f
cwwl6 wwl6 0 90f
cwwl7 wwl7 0 90f
cwwl8 wwl8 0 90f
cwwl9 wwl9 0 90f
cwwl11 wwl11 0 90f
cwwl12 wwl12 0 90f
cwwl13 wwl13 0 90f
cwwl14 wwl14 0 90f
crwl1 rwl1 0 50f
crwl2 rwl2 0 50f
crwl3 rwl3 0 50f
crwl4 rwl4 0 50f
crwl6 rwl6 0 50f
crwl7 rwl7 0 50f
crwl8 rwl8 0 50f
crwl9 rwl9 0 50f
crwl11 rwl11 0 50f
crwl12 rwl12 0 50f
crwl13 rwl13 0 50f
crwl14 rwl14 0 50f

.option method=gear
.save v(wwl_en) v(rwl_en) v(wwl0) v(rwl0) v(wwl5) v(rwl5) v(wwl10) v(rwl10) v(wwl15) v(rwl15)
.tran 10p 330n 0 100p uic

* selected rows high 0.2 ns before their enable falls, low 4 ns after it
.meas tran wwl0_high find v(wwl0) at=54.8n
.meas tran wwl0_low find v(wwl0) at=59n
.meas tran rwl0_high find v(rwl0) at=76.8n
.meas tran rwl0_low find v(rwl0) at=81n
.meas tran wwl5_high find v(wwl5) at=134.8n
.meas tran wwl5_low find v(wwl5) at=139n
.meas tran rwl5_high find v(rwl5) at=156.8n
.meas tran rwl5_low find v(rwl5) at=161n
.meas tran wwl10_high find v(wwl10) at=214.8n
.meas tran wwl10_low find v(wwl10) at=219n
.meas tran rwl10_high find v(rwl10) at=236.8n
.meas tran rwl10_low find v(rwl10) at=241n
.meas tran wwl15_high find v(wwl15) at=294.8n
.meas tran wwl15_low find v(wwl15) at=299n
.meas tran rwl15_high find v(rwl15) at=316.8n
.meas tran rwl15_low find v(rwl15) at=321n

* selected rows low before their cycle and from 5 ns after their read window
.meas tran wwl0_after max v(wwl0) from=82n to=330n
.meas tran rwl0_after max v(rwl0) from=82n to=330n
.meas tran wwl5_before max v(wwl5) from=1n to=110n
.meas tran wwl5_after max v(wwl5) from=162n to=330n
.meas tran rwl5_before max v(rwl5) from=1n to=110n
.meas tran rwl5_after max v(rwl5) from=162n to=330n
.meas tran wwl10_before max v(wwl10) from=1n to=190n
.meas tran wwl10_after max v(wwl10) from=242n to=330n
.meas tran rwl10_before max v(rwl10) from=1n to=190n
.meas tran rwl10_after max v(rwl10) from=242n to=330n
.meas tran wwl15_before max v(wwl15) from=1n to=270n
.meas tran rwl15_before max v(rwl15) from=1n to=270n

* unselected rows low throughout
.meas tran wwl1_peak max v(wwl1) from=1n to=330n
.meas tran wwl2_peak max v(wwl2) from=1n to=330n
.meas tran wwl3_peak max v(wwl3) from=1n to=330n
.meas tran wwl4_peak max v(wwl4) from=1n to=330n
.meas tran wwl6_peak max v(wwl6) from=1n to=330n
.meas tran wwl7_peak max v(wwl7) from=1n to=330n
.meas tran wwl8_peak max v(wwl8) from=1n to=330n
.meas tran wwl9_peak max v(wwl9) from=1n to=330n
.meas tran wwl11_peak max v(wwl11) from=1n to=330n
.meas tran wwl12_peak max v(wwl12) from=1n to=330n
.meas tran wwl13_peak max v(wwl13) from=1n to=330n
.meas tran wwl14_peak max v(wwl14) from=1n to=330n
.meas tran rwl1_peak max v(rwl1) from=1n to=330n
.meas tran rwl2_peak max v(rwl2) from=1n to=330n
.meas tran rwl3_peak max v(rwl3) from=1n to=330n
.meas tran rwl4_peak max v(rwl4) from=1n to=330n
.meas tran rwl6_peak max v(rwl6) from=1n to=330n
.meas tran rwl7_peak max v(rwl7) from=1n to=330n
.meas tran rwl8_peak max v(rwl8) from=1n to=330n
.meas tran rwl9_peak max v(rwl9) from=1n to=330n
.meas tran rwl11_peak max v(rwl11) from=1n to=330n
.meas tran rwl12_peak max v(rwl12) from=1n to=330n
.meas tran rwl13_peak max v(rwl13) from=1n to=330n
.meas tran rwl14_peak max v(rwl14) from=1n to=330n

* errors in groups of eight
.meas tran errors0 param='(wwl0_high<0.9*vdd)+(wwl0_low>0.1*vdd)+(rwl0_high<0.9*vdd)+(rwl0_low>0.1*vdd)+(wwl5_high<0.9*vdd)+(wwl5_low>0.1*vdd)+(rwl5_high<0.9*vdd)+(rwl5_low>0.1*vdd)+(wwl10_high<0.9*vdd)+(wwl10_low>0.1*vdd)+(rwl10_high<0.9*vdd)+(rwl10_low>0.1*vdd)+(wwl15_high<0.9*vdd)+(wwl15_low>0.1*vdd)+(rwl15_high<0.9*vdd)+(rwl15_low>0.1*vdd)+(wwl0_after>0.1*vdd)+(rwl0_after>0.1*vdd)+(wwl5_before>0.1*vdd)+(wwl5_after>0.1*vdd)'
.meas tran errors1 param='(rwl5_before>0.1*vdd)+(rwl5_after>0.1*vdd)+(wwl10_before>0.1*vdd)+(wwl10_after>0.1*vdd)+(rwl10_before>0.1*vdd)+(rwl10_after>0.1*vdd)+(wwl15_before>0.1*vdd)+(rwl15_before>0.1*vdd)'
.meas tran errors2 param='(wwl1_peak>0.1*vdd)+(wwl2_peak>0.1*vdd)+(wwl3_peak>0.1*vdd)+(wwl4_peak>0.1*vdd)+(wwl6_peak>0.1*vdd)+(wwl7_peak>0.1*vdd)+(wwl8_peak>0.1*vdd)+(wwl9_peak>0.1*vdd)'
.meas tran errors3 param='(wwl11_peak>0.1*vdd)+(wwl12_peak>0.1*vdd)+(wwl13_peak>0.1*vdd)+(wwl14_peak>0.1*vdd)+(rwl1_peak>0.1*vdd)+(rwl2_peak>0.1*vdd)+(rwl3_peak>0.1*vdd)+(rwl4_peak>0.1*vdd)'
.meas tran errors4 param='(rwl6_peak>0.1*vdd)+(rwl7_peak>0.1*vdd)+(rwl8_peak>0.1*vdd)+(rwl9_peak>0.1*vdd)+(rwl11_peak>0.1*vdd)+(rwl12_peak>0.1*vdd)+(rwl13_peak>0.1*vdd)+(rwl14_peak>0.1*vdd)'
.meas tran errors param='errors0+errors1+errors2+errors3+errors4'

* enable to wordline, both rising at half swing
.meas tran wwl0_delay trig v(wwl_en) val='vdd/2' rise=1 targ v(wwl0) val='vdd/2' rise=1
.meas tran rwl0_delay trig v(rwl_en) val='vdd/2' rise=1 targ v(rwl0) val='vdd/2' rise=1
.meas tran wwl5_delay trig v(wwl_en) val='vdd/2' rise=2 targ v(wwl5) val='vdd/2' rise=1
.meas tran rwl5_delay trig v(rwl_en) val='vdd/2' rise=2 targ v(rwl5) val='vdd/2' rise=1
.meas tran wwl10_delay trig v(wwl_en) val='vdd/2' rise=3 targ v(wwl10) val='vdd/2' rise=1
.meas tran rwl10_delay trig v(rwl_en) val='vdd/2' rise=3 targ v(rwl10) val='vdd/2' rise=1
.meas tran wwl15_delay trig v(wwl_en) val='vdd/2' rise=4 targ v(wwl15) val='vdd/2' rise=1
.meas tran rwl15_delay trig v(rwl_en) val='vdd/2' rise=4 targ v(rwl15) val='vdd/2' rise=1
.meas tran wwl_ns param='max(max(wwl0_delay,wwl5_delay),max(wwl10_delay,wwl15_delay))*1e9'
.meas tran rwl_ns param='max(max(rwl0_delay,rwl5_delay),max(rwl10_delay,rwl15_delay))*1e9'

.end
