Hoiram bitcell write testbench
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

* stored data: row 0 starts at 0, the others hold both values
.ic v(q0)=0 v(qb0)={vdd}
.ic v(q1)={vdd} v(qb1)=0 v(q2)=0 v(qb2)={vdd} v(q3)={vdd} v(qb3)=0
.ic v(q4)=0 v(qb4)={vdd} v(q5)={vdd} v(qb5)=0 v(q6)=0 v(qb6)={vdd}
.ic v(q7)={vdd} v(qb7)=0 v(q8)=0 v(qb8)={vdd} v(q9)={vdd} v(qb9)=0
.ic v(q10)=0 v(qb10)={vdd} v(q11)={vdd} v(qb11)=0 v(q12)=0 v(qb12)={vdd}
.ic v(q13)={vdd} v(qb13)=0 v(q14)=0 v(qb14)={vdd} v(q15)={vdd} v(qb15)=0

.csparam half={vdd/2} rise1={rise1} judge1={judge1} rise0={rise0} judge0={judge0}
.save v(wwl0) v(q0) v(qb0)
* Gear with 100 ps steps gave the 20 ps figure within 1.3 % (doc/notes/integration.rst)
.option method=gear
.tran 10p {stop} 0 100p

* A write that never crosses, or crosses and flips back, is given the whole
* window from the wordline to the judging time, so the figure always exists.
.control
run
let wrong1 = (v(qb0) gt v(q0)) + 1
let wrong0 = (v(q0) gt v(qb0)) + 1
meas tran wordline1 when v(wwl0)=$&half rise=1
meas tran wordline0 when v(wwl0)=$&half rise=2
meas tran open1 integ wrong1 from=$&rise1 to=$&judge1
meas tran open0 integ wrong0 from=$&rise0 to=$&judge0
meas tran final1 find v(q0) at=$&judge1
meas tran finalb1 find v(qb0) at=$&judge1
meas tran final0 find v(q0) at=$&judge0
meas tran finalb0 find v(qb0) at=$&judge0
let window1 = judge1 - wordline1
let window0 = judge0 - wordline0
let write1 = open1 - (judge1 - rise1) - (wordline1 - rise1)
let write0 = open0 - (judge0 - rise0) - (wordline0 - rise0)
if final1 lt finalb1
  let write1 = window1
end
if (final0 gt finalb0) or (write1 ge window1)
  let write0 = window0
end
let write1_ns = write1 * 1e9
let write0_ns = write0 * 1e9
let time_ns = write1_ns
if write0_ns gt write1_ns
  let time_ns = write0_ns
end
print write1_ns write0_ns time_ns
rusage all
.endc

.end
