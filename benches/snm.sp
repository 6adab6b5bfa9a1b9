Hoiram bitcell hold SNM testbench
.include ../cells/hoiram_bitcell.spice

.param vdd=1.2
.param force_q=1 force_qb=1e12

* supply and hold levels
vsupply vdd 0 {vdd}
vhigh high_src 0 {vdd}
vlow low_src 0 0
rwbl high_src wbl 1k
rrbl high_src rbl 1k
rfcs1 high_src fcs1 1k
rfcs2 high_src fcs2 1k
rwwl low_src wwl 1k
rrwl low_src rwl 1k

* forcing paths, one switched on at a time
vforce force 0 0
rforceq force q {force_q}
rforceqb force qb {force_qb}

x0 wbl rbl wwl rwl fcs1 fcs2 q qb vdd 0 hoiram_bitcell

.csparam top={vdd}

* Both halves come from the same instance, so they share one mismatch draw.
.control
dc vforce 0 $&top 2m
wrdata butterfly_q.txt v(q) v(qb)
alterparam force_q=1e12
alterparam force_qb=1
reset
dc vforce 0 $&top 2m
wrdata butterfly_qb.txt v(qb) v(q)
.endc

.end
