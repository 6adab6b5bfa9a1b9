Hoiram bitcell half-select testbench
.include ../cells/hoiram_bitcell.spice

.param vdd=1.2
.param edge=200p

* write 1 timing
.param cut1=2n rise1=4n fall1=44n restore1=45n judge1=65n
* write 0 timing, FCS2 restored before the wordline falls
.param cut0=70n rise0=72n fcs0=111n fall0=112n restore0=113n judge0=133n
.param stop=135n

* supply
vsupply vdd 0 {vdd}

* column line drivers, 1 kOhm and 200 ps edges
vwbl wbl_src 0 pwl(0 {vdd} {cut0} {vdd} {cut0+edge} 0 {restore0} 0 {restore0+edge} {vdd})
rwbl wbl_src wbl 1k
cwbl wbl 0 6f

vfcs1 fcs1_src 0 pwl(0 {vdd} {cut1} {vdd} {cut1+edge} 0 {restore1} 0 {restore1+edge} {vdd})
rfcs1 fcs1_src fcs1 1k
cfcs1 fcs1 0 6f

vfcs2 fcs2_src 0 pwl(0 {vdd} {cut0} {vdd} {cut0+edge} 0 {fcs0} 0 {fcs0+edge} {vdd})
rfcs2 fcs2_src fcs2 1k
cfcs2 fcs2 0 6f

vrbl rbl_src 0 {vdd}
rrbl rbl_src rbl 1k
crbl rbl 0 6f

* selected wordline
vwwl wwl_src 0 pwl(0 0 {rise1} 0 {rise1+edge} {vdd} {fall1} {vdd} {fall1+edge} 0
+ {rise0} 0 {rise0+edge} {vdd} {fall0} {vdd} {fall0+edge} 0)
rwwl wwl_src wwl0 1k
cwwl wwl0 0 10f

* idle wordlines of the other rows and every read wordline
vidle idle_src 0 0
rwwlidle idle_src wwl_idle 1k
cwwlidle wwl_idle 0 10f
rrwl idle_src rwl 1k
crwl rwl 0 10f
* masked columns of the written row, lines held in hold
vmasked masked_src 0 {vdd}
rwblm masked_src wbl_masked 1k
cwblm wbl_masked 0 6f
rfcs1m masked_src fcs1_masked 1k
cfcs1m fcs1_masked 0 6f
rfcs2m masked_src fcs2_masked 1k
cfcs2m fcs2_masked 0 6f
rrblm masked_src rbl_masked 1k
crblm rbl_masked 0 6f
xmasked0 wbl_masked rbl_masked wwl0 rwl fcs1_masked fcs2_masked qm0 qbm0 vdd 0 hoiram_bitcell
xmasked1 wbl_masked rbl_masked wwl0 rwl fcs1_masked fcs2_masked qm1 qbm1 vdd 0 hoiram_bitcell

* column of 16 cells, row 0 written
x0 wbl rbl wwl0 rwl fcs1 fcs2 q0 qb0 vdd 0 hoiram_bitcell
x1 wbl rbl wwl_idle rwl fcs1 fcs2 q1 qb1 vdd 0 hoiram_bitcell
x2 wbl rbl wwl_idle rwl fcs1 fcs2 q2 qb2 vdd 0 hoiram_bitcell
x3 wbl rbl wwl_idle rwl fcs1 fcs2 q3 qb3 vdd 0 hoiram_bitcell
x4 wbl rbl wwl_idle rwl fcs1 fcs2 q4 qb4 vdd 0 hoiram_bitcell
x5 wbl rbl wwl_idle rwl fcs1 fcs2 q5 qb5 vdd 0 hoiram_bitcell
x6 wbl rbl wwl_idle rwl fcs1 fcs2 q6 qb6 vdd 0 hoiram_bitcell
x7 wbl rbl wwl_idle rwl fcs1 fcs2 q7 qb7 vdd 0 hoiram_bitcell
x8 wbl rbl wwl_idle rwl fcs1 fcs2 q8 qb8 vdd 0 hoiram_bitcell
x9 wbl rbl wwl_idle rwl fcs1 fcs2 q9 qb9 vdd 0 hoiram_bitcell
x10 wbl rbl wwl_idle rwl fcs1 fcs2 q10 qb10 vdd 0 hoiram_bitcell
x11 wbl rbl wwl_idle rwl fcs1 fcs2 q11 qb11 vdd 0 hoiram_bitcell
x12 wbl rbl wwl_idle rwl fcs1 fcs2 q12 qb12 vdd 0 hoiram_bitcell
x13 wbl rbl wwl_idle rwl fcs1 fcs2 q13 qb13 vdd 0 hoiram_bitcell
x14 wbl rbl wwl_idle rwl fcs1 fcs2 q14 qb14 vdd 0 hoiram_bitcell
x15 wbl rbl wwl_idle rwl fcs1 fcs2 q15 qb15 vdd 0 hoiram_bitcell

* trip-point sweep of every Q, open during the transient
.param force=1e12
vforce force 0 0
rforce1 force q1 {force}
rforce2 force q2 {force}
rforce3 force q3 {force}
rforce4 force q4 {force}
rforce5 force q5 {force}
rforce6 force q6 {force}
rforce7 force q7 {force}
rforce8 force q8 {force}
rforce9 force q9 {force}
rforce10 force q10 {force}
rforce11 force q11 {force}
rforce12 force q12 {force}
rforce13 force q13 {force}
rforce14 force q14 {force}
rforce15 force q15 {force}
rforcem0 force qm0 {force}

* stored data: odd rows and masked column 1 hold 1
.ic v(q0)=0 v(qb0)={vdd} v(qm0)=0 v(qbm0)={vdd} v(qm1)={vdd} v(qbm1)=0
.ic v(q1)={vdd} v(qb1)=0
.ic v(q2)=0 v(qb2)={vdd}
.ic v(q3)={vdd} v(qb3)=0
.ic v(q4)=0 v(qb4)={vdd}
.ic v(q5)={vdd} v(qb5)=0
.ic v(q6)=0 v(qb6)={vdd}
.ic v(q7)={vdd} v(qb7)=0
.ic v(q8)=0 v(qb8)={vdd}
.ic v(q9)={vdd} v(qb9)=0
.ic v(q10)=0 v(qb10)={vdd}
.ic v(q11)={vdd} v(qb11)=0
.ic v(q12)=0 v(qb12)={vdd}
.ic v(q13)={vdd} v(qb13)=0
.ic v(q14)=0 v(qb14)={vdd}
.ic v(q15)={vdd} v(qb15)=0

.csparam start={cut1} judge1={judge1} finish={judge0} top={vdd}
.option method=gear
.tran 20p {stop} 0 100p

* Each cell's margin is the node that started high less the one that started
* low, so a cell that flips at any time in the window gives a negative figure.
.control
run
let column = 10
foreach row 2 4 6 8 10 12 14
  let gap = v(qb$row) - v(q$row)
  meas tran held min gap from=$&start to=$&finish
  meas tran peak$row max v(q$row) from=$&start to=$&judge1
  if held lt column
    let column = held
  end
end
foreach row 1 3 5 7 9 11 13 15
  let gap = v(q$row) - v(qb$row)
  meas tran held min gap from=$&start to=$&finish
  if held lt column
    let column = held
  end
end
let gap = v(qbm0) - v(qm0)
meas tran masked0 min gap from=$&start to=$&finish
meas tran peakm0 max v(qm0) from=$&start to=$&finish
let gap = v(qm1) - v(qbm1)
meas tran masked1 min gap from=$&start to=$&finish
let worst_row = masked0
if masked1 lt worst_row
  let worst_row = masked1
end
let column_mv = column * 1000
let row_mv = worst_row * 1000
print column_mv row_mv

* Trip point of each cell whose Q floats in write 1, and of the masked cell at 0
alterparam force=1
reset
dc vforce 0 $&top 5m
let margin = 10
foreach row 2 4 6 8 10 12 14 m0
  meas dc trip when v(qb$row)=v(q$row)
  let left = trip - tran1.peak$row
  if left lt margin
    let margin = left
  end
end
let trip_margin_mv = margin * 1000
print trip_margin_mv
rusage all
.endc

.end
