Hoiram column alone, rows 0 and 15 written and read back

.param vdd=1.2
.param edge=200p

* supplies, the gated rail fed directly
vsupply vdd 0 {vdd}
vgated vddp 0 {vdd}

* column
xdut din dout in_iso lat_open lat_open_b pre_b rd_cut wr_en wr0 run_col dq_open dq_open_b
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdd vddp 0 hoiram_column

* cycles of 100 ns from 100 ns: write 1 row 0, write 0 row 15, read 0, read 15,
* write 0 row 0, write 1 row 15, read 0, read 15

* free-running latch and precharge windows, 1 kOhm and 200 ps edges
vlat lat_src 0 pulse({vdd} 0 100.5n {edge} {edge} 52.5n 100n)
rlat lat_src lat_open 1k
vlatb latb_src 0 pulse(0 {vdd} 100.5n {edge} {edge} 52.5n 100n)
rlatb latb_src lat_open_b 1k
vpre pre_src 0 pulse(0 {vdd} 100.5n {edge} {edge} 52.3n 100n)
rpre pre_src pre_b 1k

* write controls
vwr wr_src 0 pwl(0 0 100.7n 0 100.9n {vdd} 253n {vdd} 253.2n 0 500.7n 0 500.9n {vdd} 653n {vdd} 653.2n 0)
rwr wr_src wr_en 1k
vwr0 wr0_src 0 pwl(0 0 200.7n 0 200.9n {vdd} 250.5n {vdd} 250.7n 0 500.7n 0 500.9n {vdd} 550.5n {vdd} 550.7n 0)
rwr0 wr0_src wr0 1k
vdin din_src 0 pwl(0 0 50n 0 50.2n {vdd} 150n {vdd} 150.2n 0 550n 0 550.2n {vdd})
rdin din_src din 1k

* read controls
vcut cut_src 0 pwl(0 0 300.7n 0 300.9n {vdd} 453n {vdd} 453.2n 0 700.7n 0 700.9n {vdd} 853n {vdd} 853.2n 0)
rcut cut_src rd_cut 1k
vdq dq_src 0 pwl(0 0 300.7n 0 300.9n {vdd} 350.5n {vdd} 350.7n 0 400.7n 0 400.9n {vdd} 450.5n {vdd} 450.7n 0
+ 700.7n 0 700.9n {vdd} 750.5n {vdd} 750.7n 0 800.7n 0 800.9n {vdd} 850.5n {vdd} 850.7n 0)
rdq dq_src dq_open 1k
vdqb dqb_src 0 pwl(0 {vdd} 300.7n {vdd} 300.9n 0 350.5n 0 350.7n {vdd} 400.7n {vdd} 400.9n 0 450.5n 0 450.7n {vdd}
+ 700.7n {vdd} 700.9n 0 750.5n 0 750.7n {vdd} 800.7n {vdd} 800.9n 0 850.5n 0 850.7n {vdd})
rdqb dqb_src dq_open_b 1k

* clamps released, inputs not isolated
vrun run_src 0 {vdd}
rrun run_src run_col 1k
viso iso_src 0 0
riso iso_src in_iso 1k

* wordlines of rows 0 and 15, d = 3 ns after the clock
vwwl0 wwl0_src 0 pwl(0 0 103n 0 103.2n {vdd} 151.5n {vdd} 151.7n 0 503n 0 503.2n {vdd} 551.5n {vdd} 551.7n 0)
rwwl0 wwl0_src wwl0 1k
vwwl15 wwl15_src 0 pwl(0 0 203n 0 203.2n {vdd} 251.5n {vdd} 251.7n 0 603n 0 603.2n {vdd} 651.5n {vdd} 651.7n 0)
rwwl15 wwl15_src wwl15 1k
vrwl0 rwl0_src 0 pwl(0 0 303n 0 303.2n {vdd} 351.5n {vdd} 351.7n 0 703n 0 703.2n {vdd} 751.5n {vdd} 751.7n 0)
rrwl0 rwl0_src rwl0 1k
vrwl15 rwl15_src 0 pwl(0 0 403n 0 403.2n {vdd} 451.5n {vdd} 451.7n 0 803n 0 803.2n {vdd} 851.5n {vdd} 851.7n 0)
rrwl15 rwl15_src rwl15 1k

* idle wordlines held low by their drivers
vidle idle_src 0 0
rwwl1 idle_src wwl1 1k
rwwl2 idle_src wwl2 1k
rwwl3 idle_src wwl3 1k
rwwl4 idle_src wwl4 1k
rwwl5 idle_src wwl5 1k
rwwl6 idle_src wwl6 1k
rwwl7 idle_src wwl7 1k
rwwl8 idle_src wwl8 1k
rwwl9 idle_src wwl9 1k
rwwl10 idle_src wwl10 1k
rwwl11 idle_src wwl11 1k
rwwl12 idle_src wwl12 1k
rwwl13 idle_src wwl13 1k
rwwl14 idle_src wwl14 1k
rrwl1 idle_src rwl1 1k
rrwl2 idle_src rwl2 1k
rrwl3 idle_src rwl3 1k
rrwl4 idle_src rwl4 1k
rrwl5 idle_src rwl5 1k
rrwl6 idle_src rwl6 1k
rrwl7 idle_src rwl7 1k
rrwl8 idle_src rwl8 1k
rrwl9 idle_src rwl9 1k
rrwl10 idle_src rwl10 1k
rrwl11 idle_src rwl11 1k
rrwl12 idle_src rwl12 1k
rrwl13 idle_src rwl13 1k
rrwl14 idle_src rwl14 1k

* output load
cdout dout 0 20f

* stored data: rows 0 and 15 start opposite to their first writes, the others alternate
.ic v(xdut.q0)=0 v(xdut.qb0)={vdd} v(xdut.q15)={vdd} v(xdut.qb15)=0
.ic v(xdut.q1)={vdd} v(xdut.qb1)=0 v(xdut.q2)=0 v(xdut.qb2)={vdd} v(xdut.q3)={vdd} v(xdut.qb3)=0
.ic v(xdut.q4)=0 v(xdut.qb4)={vdd} v(xdut.q5)={vdd} v(xdut.qb5)=0 v(xdut.q6)=0 v(xdut.qb6)={vdd}
.ic v(xdut.q7)={vdd} v(xdut.qb7)=0 v(xdut.q8)=0 v(xdut.qb8)={vdd} v(xdut.q9)={vdd} v(xdut.qb9)=0
.ic v(xdut.q10)=0 v(xdut.qb10)={vdd} v(xdut.q11)={vdd} v(xdut.qb11)=0 v(xdut.q12)=0 v(xdut.qb12)={vdd}
.ic v(xdut.q13)={vdd} v(xdut.qb13)=0 v(xdut.q14)=0 v(xdut.qb14)={vdd}

.option method=gear
.save v(dout) v(rwl0) v(rwl15)
.tran 10p 900n 0 200p uic

* reads judged 1 ns before the next edge
.meas tran read0_one find v(dout) at=399n
.meas tran read15_zero find v(dout) at=499n
.meas tran read0_zero find v(dout) at=799n
.meas tran read15_one find v(dout) at=899n
.meas tran errors param='(read0_one<vdd/2)+(read15_zero>vdd/2)+(read0_zero>vdd/2)+(read15_one<vdd/2)'

* read delay, read wordline to DOUT, both at half swing
.meas tran delay0 trig v(rwl0) val='vdd/2' rise=1 td=300n targ v(dout) val='vdd/2' rise=1 td=300n
.meas tran delay15 trig v(rwl15) val='vdd/2' rise=1 td=800n targ v(dout) val='vdd/2' rise=1 td=800n
.meas tran read_ns param='max(delay0,delay15)*1e9'
.meas tran read0_ns param='delay0*1e9'
.meas tran read15_ns param='delay15*1e9'

.end
