Hoiram header block with the synthesised sequencer

* supply
vvdd vdd 0 {vdd}

* inputs through 1 kOhm, 200 ps edges
vclk clk_src 0 pwl(0 0 100n 0 100.2n {vdd} 150n {vdd} 150.2n 0 200n 0 200.2n {vdd} 250n {vdd} 250.2n 0
+ 1003n 0 1003.2n {vdd} 1053n {vdd} 1053.2n 0 1103n 0 1103.2n {vdd} 1153n {vdd} 1153.2n 0
+ 1203n 0 1203.2n {vdd} 1253n {vdd} 1253.2n 0 1303n 0 1303.2n {vdd} 1353n {vdd} 1353.2n 0)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 20n 0 20.2n {vdd})
rrst rst_src rst_n 1k
vsleep sleep_src 0 pwl(0 0 150n 0 150.2n {vdd} 1000n {vdd} 1000.2n 0 1153n 0 1153.2n {vdd} 1253n {vdd} 1253.2n 0)
rsleep sleep_src sleep 1k
vopen open_src 0 pwl(0 0 120n 0 120.2n {vdd} 140n {vdd} 140.2n 0 1120n 0 1120.2n {vdd} 1140n {vdd} 1140.2n 0)
ropen open_src open_req 1k

* sequencer and header block
xseq clk rst_n sleep rail_good iso hdr_off ready vdd 0 hoiram_sequencer
xhdr hdr_off iso rail_good in_iso iso_row run_col out_open_b dq_open dq_open_b vdd vddp 0 hoiram_header

* loads: clamp stages, output latches, pins
ciso_row iso_row 0 200f
crun_col run_col 0 200f
cdq_open dq_open 0 30f
cdq_open_b dq_open_b 0 30f
cready ready 0 20f
crail_good rail_good 0 5f
* 25 isolation NOR inputs and the line across the array
cin_iso in_iso 0 80f

* periphery stand-in on VDDP: 3 pF and a 1 mA sink that fades out below 30 mV
cvddp vddp 0 3p
vload load_on 0 pwl(0 0 260n 0 260.2n 1 990n 1 990.2n 0 1060n 0 1060.2n 1 1080n 1 1080.2n 0)
bload vddp 0 i = 1m * v(load_on) * tanh(v(vddp) / 0.03)

* latch-enable source in the control block, on VDDP
xopen_p out_open_b open_req vddp vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xopen_n out_open_b open_req 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cout_open_b out_open_b 0 5f

.ic v(vddp)=0
* Gear with 200 ps steps gave every timing figure of the 20 ps run within 1.3 % (doc/notes/integration.rst)
.option method=gear
.tran 20p 1360n 0 200p
.save v(vddp) v(sleep) v(in_iso) v(iso) v(ready) v(hdr_off) v(rail_good) v(iso_row) v(run_col) v(dq_open) v(dq_open_b)
+ v(out_open_b) v(xhdr.iso_delayed) i(vvdd)

* state checks
.meas tran reset_iso find v(iso) at=90n
.meas tran reset_ready find v(ready) at=90n
.meas tran reset_hdr find v(hdr_off) at=90n
.meas tran active_iso find v(iso) at=140n
.meas tran active_ready find v(ready) at=140n
.meas tran active_dq find v(dq_open) at=130n
.meas tran isolate_iso find v(iso) at=240n
.meas tran isolate_ready find v(ready) at=240n
.meas tran isolate_hdr find v(hdr_off) at=240n
.meas tran off_hdr find v(hdr_off) at=290n
.meas tran off_iso find v(iso) at=290n
.meas tran down_good find v(rail_good) at=950n
.meas tran down_row find v(iso_row) at=950n
.meas tran down_col find v(run_col) at=950n
.meas tran down_dq find v(dq_open) at=950n
.meas tran down_dqb find v(dq_open_b) at=950n
.meas tran early_iso find v(iso) at=1040n
.meas tran early_ready find v(ready) at=1040n
.meas tran early_hdr find v(hdr_off) at=1040n
.meas tran early_good find v(rail_good) at=1040n
.meas tran down_in_iso find v(in_iso) at=950n
.meas tran early_in_iso find v(in_iso) at=1040n
.meas tran wake_iso find v(iso) at=1145n
.meas tran wake_ready find v(ready) at=1145n
.meas tran wake_dq find v(dq_open) at=1130n
.meas tran pulse_iso find v(iso) at=1240n
.meas tran pulse_ready find v(ready) at=1240n
.meas tran again_good find v(rail_good) at=1302n
.meas tran again_iso find v(iso) at=1340n
.meas tran again_ready find v(ready) at=1340n
.meas tran again_hdr find v(hdr_off) at=1340n
.meas tran errors param='(reset_iso<vdd/2)+(reset_ready>vdd/2)+(reset_hdr>vdd/2)
+ +(active_iso>vdd/2)+(active_ready<vdd/2)+(active_dq<vdd/2)
+ +(isolate_iso<vdd/2)+(isolate_ready>vdd/2)+(isolate_hdr>vdd/2)+(off_hdr<vdd/2)+(off_iso<vdd/2)
+ +(down_good>vdd/2)+(down_row<vdd/2)+(down_col>vdd/2)+(down_dq>vdd/2)+(down_dqb<vdd/2)
+ +(early_iso<vdd/2)+(early_ready>vdd/2)+(early_hdr>vdd/2)+(early_good<vdd/2)+(down_in_iso<vdd/2)+(early_in_iso>vdd/2)
+ +(wake_iso>vdd/2)+(wake_ready<vdd/2)+(wake_dq<vdd/2)+(pulse_iso<vdd/2)+(pulse_ready>vdd/2)
+ +(again_good<vdd/2)+(again_iso>vdd/2)+(again_ready<vdd/2)+(again_hdr>vdd/2)'

* which input held isolation at the early edge: sampled sleep (1) or rail_good (0)
.meas tran early_sleep_q find v(xseq.sleep_sampled) at=1040n
.meas tran early_by_sleep param='early_sleep_q>vdd/2'

* power-down current, clock stopped and VDDP discharged
.meas tran off_avg avg i(vvdd) from=800n to=980n
.meas tran off_ua param='-off_avg*1e6'

* wake from VDDP at 0 V
.meas tran vddp_start find v(vddp) at=999n
.meas tran vddp_start_mv param='vddp_start*1e3'
.meas tran settle_time trig v(sleep) val='vdd/2' fall=1 targ v(vddp) val='0.99*vdd' rise=1 td=1000n
.meas tran settle_ns param='settle_time*1e9'
.meas tran rail_good_time trig v(sleep) val='vdd/2' fall=1 targ v(rail_good) val='vdd/2' rise=1 td=1000n
.meas tran rail_good_ns param='rail_good_time*1e9'
.meas tran inrush_peak max i(vvdd) from=1000n to=1040n
.meas tran inrush_peak_neg min i(vvdd) from=1000n to=1040n
.meas tran inrush_ma param='-inrush_peak_neg*1e3'

* drop under the 1 mA step and under the one-cycle sleep pulse
.meas tran step_min min v(vddp) from=1060n to=1085n
.meas tran drop_mv param='(vdd-step_min)*1e3'
.meas tran pulse_min min v(vddp) from=1250n to=1300n
.meas tran glitch_mv param='(vdd-pulse_min)*1e3'

* clamp order and edges
.meas tran delay_time trig v(iso) val='vdd/2' rise=1 td=190n targ v(xhdr.iso_delayed) val='vdd/2' rise=1 td=190n
.meas tran delay_ns param='delay_time*1e9'
.meas tran row_lead_time trig v(iso_row) val='vdd/2' rise=1 td=190n targ v(run_col) val='vdd/2' fall=1 td=190n
.meas tran row_lead_ns param='row_lead_time*1e9'
.meas tran row_lag_time trig v(run_col) val='vdd/2' rise=1 td=1090n targ v(iso_row) val='vdd/2' fall=1 td=1090n
.meas tran row_lag_ns param='row_lag_time*1e9'
.meas tran row_rise trig v(iso_row) val='0.1*vdd' rise=1 td=190n targ v(iso_row) val='0.9*vdd' rise=1 td=190n
.meas tran row_fall trig v(iso_row) val='0.9*vdd' fall=1 td=1090n targ v(iso_row) val='0.1*vdd' fall=1 td=1090n
.meas tran col_fall trig v(run_col) val='0.9*vdd' fall=1 td=190n targ v(run_col) val='0.1*vdd' fall=1 td=190n
.meas tran col_rise trig v(run_col) val='0.1*vdd' rise=1 td=1090n targ v(run_col) val='0.9*vdd' rise=1 td=1090n
.meas tran edge_ns param='max(max(row_rise,row_fall),max(col_fall,col_rise))*1e9'
.meas tran dq_time trig v(out_open_b) val='vdd/2' fall=1 td=1115n targ v(dq_open) val='vdd/2' rise=1 td=1115n
.meas tran dq_ns param='dq_time*1e9'

.end
