* A short deck in the form of the march's run folder, for the power split's tests
.param vdd=1.2
.include cells.spice
.subckt hoiram clk a0 dout0 ready vdd vss
Xsequencer clk ready vdd vss hoiram_sequencer
Xheader ready vdd vddp vss hoiram_header
Xcontrol clk vdd vddp vss hoiram_control
Xrowdec a0 vdd vddp vss hoiram_rowdec
Xcol0 dout0 vdd vddp vss hoiram_column_load
Xcol1 dout0 vdd vddp vss hoiram_column_load
Xcol15 dout0 vdd vddp vss hoiram_column
Cvddp vddp vss 100f
Cwwl0 a0 vss 30f
.ends
Vvdd vdd 0 {vdd}
Xdut clk a0 dout0 ready vdd 0 hoiram
.save v(clk) i(vvdd)
.tran 5n 1960n 0 5n uic
.control
run
wrdata macro.txt v(clk) i(vvdd)
.endc
.end
