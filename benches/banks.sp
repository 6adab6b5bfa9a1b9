Hoiram 1-kbit banks at 10 MHz

.include hoiram1k_macro.sp

* clock
Vclk clk_s 0 PULSE(0 {vdd} 59.9n 200p 200p 49.8n 100n)

* inputs with 200 ps edges
Ven en_s 0 PWL(0n {0*vdd} 9.9n {0*vdd} 10.1n {1*vdd})
Vwe we_s 0 PWL(0n {0*vdd} 9.9n {0*vdd} 10.1n {1*vdd} 309.9n {1*vdd} 310.1n {0*vdd} 709.9n {0*vdd} 710.1n {1*vdd} 809.9n {1*vdd} 810.1n {0*vdd} 1009.9n {0*vdd} 1010.1n {1*vdd} 1109.9n {1*vdd} 1110.1n {0*vdd} 1209.9n {0*vdd} 1210.1n {1*vdd} 1309.9n {1*vdd} 1310.1n {0*vdd})
Va0 a0_s 0 PWL(0n {0*vdd} 9.9n {0*vdd} 10.1n {1*vdd})
Va1 a1_s 0 PWL(0n {0*vdd})
Va2 a2_s 0 PWL(0n {0*vdd})
Va3 a3_s 0 PWL(0n {0*vdd} 9.9n {0*vdd} 10.1n {1*vdd})
Va4 a4_s 0 PWL(0n {0*vdd} 109.9n {0*vdd} 110.1n {1*vdd} 209.9n {1*vdd} 210.1n {0*vdd} 309.9n {0*vdd} 310.1n {1*vdd} 409.9n {1*vdd} 410.1n {0*vdd} 509.9n {0*vdd} 510.1n {1*vdd} 609.9n {1*vdd} 610.1n {0*vdd} 709.9n {0*vdd} 710.1n {1*vdd} 1109.9n {1*vdd} 1110.1n {0*vdd} 1309.9n {0*vdd} 1310.1n {1*vdd})
Va5 a5_s 0 PWL(0n {0*vdd} 209.9n {0*vdd} 210.1n {1*vdd} 309.9n {1*vdd} 310.1n {0*vdd} 509.9n {0*vdd} 510.1n {1*vdd} 709.9n {1*vdd} 710.1n {0*vdd} 1009.9n {0*vdd} 1010.1n {1*vdd} 1209.9n {1*vdd} 1210.1n {0*vdd} 1309.9n {0*vdd} 1310.1n {1*vdd})
Vbe0 be0_s 0 PWL(0n {1*vdd})
Vbe1 be1_s 0 PWL(0n {1*vdd})
Vdin0 din0_s 0 PWL(0n {0*vdd} 9.9n {0*vdd} 10.1n {1*vdd} 109.9n {1*vdd} 110.1n {0*vdd} 209.9n {0*vdd} 210.1n {1*vdd} 309.9n {1*vdd} 310.1n {0*vdd} 709.9n {0*vdd} 710.1n {1*vdd} 809.9n {1*vdd} 810.1n {0*vdd} 1009.9n {0*vdd} 1010.1n {1*vdd} 1109.9n {1*vdd} 1110.1n {0*vdd})
Vdin1 din1_s 0 PWL(0n {0*vdd} 9.9n {0*vdd} 10.1n {1*vdd} 109.9n {1*vdd} 110.1n {0*vdd} 209.9n {0*vdd} 210.1n {1*vdd} 309.9n {1*vdd} 310.1n {0*vdd} 709.9n {0*vdd} 710.1n {1*vdd} 809.9n {1*vdd} 810.1n {0*vdd} 1009.9n {0*vdd} 1010.1n {1*vdd} 1109.9n {1*vdd} 1110.1n {0*vdd})
Vdin2 din2_s 0 PWL(0n {0*vdd} 9.9n {0*vdd} 10.1n {1*vdd} 109.9n {1*vdd} 110.1n {0*vdd} 209.9n {0*vdd} 210.1n {1*vdd} 309.9n {1*vdd} 310.1n {0*vdd} 709.9n {0*vdd} 710.1n {1*vdd} 809.9n {1*vdd} 810.1n {0*vdd})
Vdin3 din3_s 0 PWL(0n {0*vdd} 9.9n {0*vdd} 10.1n {1*vdd} 109.9n {1*vdd} 110.1n {0*vdd} 209.9n {0*vdd} 210.1n {1*vdd} 309.9n {1*vdd} 310.1n {0*vdd} 709.9n {0*vdd} 710.1n {1*vdd} 809.9n {1*vdd} 810.1n {0*vdd})
Vdin4 din4_s 0 PWL(0n {0*vdd} 9.9n {0*vdd} 10.1n {1*vdd} 109.9n {1*vdd} 110.1n {0*vdd} 709.9n {0*vdd} 710.1n {1*vdd} 809.9n {1*vdd} 810.1n {0*vdd})
Vdin5 din5_s 0 PWL(0n {0*vdd} 9.9n {0*vdd} 10.1n {1*vdd} 109.9n {1*vdd} 110.1n {0*vdd} 709.9n {0*vdd} 710.1n {1*vdd} 809.9n {1*vdd} 810.1n {0*vdd})
Vdin6 din6_s 0 PWL(0n {0*vdd} 9.9n {0*vdd} 10.1n {1*vdd} 109.9n {1*vdd} 110.1n {0*vdd} 709.9n {0*vdd} 710.1n {1*vdd} 809.9n {1*vdd} 810.1n {0*vdd} 1009.9n {0*vdd} 1010.1n {1*vdd} 1109.9n {1*vdd} 1110.1n {0*vdd})
Vdin7 din7_s 0 PWL(0n {0*vdd} 9.9n {0*vdd} 10.1n {1*vdd} 109.9n {1*vdd} 110.1n {0*vdd} 709.9n {0*vdd} 710.1n {1*vdd} 809.9n {1*vdd} 810.1n {0*vdd} 1009.9n {0*vdd} 1010.1n {1*vdd} 1109.9n {1*vdd} 1110.1n {0*vdd})
Vdin8 din8_s 0 PWL(0n {0*vdd} 109.9n {0*vdd} 110.1n {1*vdd} 309.9n {1*vdd} 310.1n {0*vdd} 1009.9n {0*vdd} 1010.1n {1*vdd} 1109.9n {1*vdd} 1110.1n {0*vdd} 1209.9n {0*vdd} 1210.1n {1*vdd} 1309.9n {1*vdd} 1310.1n {0*vdd})
Vdin9 din9_s 0 PWL(0n {0*vdd} 109.9n {0*vdd} 110.1n {1*vdd} 309.9n {1*vdd} 310.1n {0*vdd} 1009.9n {0*vdd} 1010.1n {1*vdd} 1109.9n {1*vdd} 1110.1n {0*vdd} 1209.9n {0*vdd} 1210.1n {1*vdd} 1309.9n {1*vdd} 1310.1n {0*vdd})
Vdin10 din10_s 0 PWL(0n {0*vdd} 109.9n {0*vdd} 110.1n {1*vdd} 309.9n {1*vdd} 310.1n {0*vdd} 1209.9n {0*vdd} 1210.1n {1*vdd} 1309.9n {1*vdd} 1310.1n {0*vdd})
Vdin11 din11_s 0 PWL(0n {0*vdd} 109.9n {0*vdd} 110.1n {1*vdd} 309.9n {1*vdd} 310.1n {0*vdd} 1209.9n {0*vdd} 1210.1n {1*vdd} 1309.9n {1*vdd} 1310.1n {0*vdd})
Vdin12 din12_s 0 PWL(0n {0*vdd} 109.9n {0*vdd} 110.1n {1*vdd} 209.9n {1*vdd} 210.1n {0*vdd} 1209.9n {0*vdd} 1210.1n {1*vdd} 1309.9n {1*vdd} 1310.1n {0*vdd})
Vdin13 din13_s 0 PWL(0n {0*vdd} 109.9n {0*vdd} 110.1n {1*vdd} 209.9n {1*vdd} 210.1n {0*vdd} 1209.9n {0*vdd} 1210.1n {1*vdd} 1309.9n {1*vdd} 1310.1n {0*vdd})
Vdin14 din14_s 0 PWL(0n {0*vdd} 109.9n {0*vdd} 110.1n {1*vdd} 209.9n {1*vdd} 210.1n {0*vdd} 1009.9n {0*vdd} 1010.1n {1*vdd} 1109.9n {1*vdd} 1110.1n {0*vdd} 1209.9n {0*vdd} 1210.1n {1*vdd} 1309.9n {1*vdd} 1310.1n {0*vdd})
Vdin15 din15_s 0 PWL(0n {0*vdd} 109.9n {0*vdd} 110.1n {1*vdd} 209.9n {1*vdd} 210.1n {0*vdd} 1009.9n {0*vdd} 1010.1n {1*vdd} 1109.9n {1*vdd} 1110.1n {0*vdd} 1209.9n {0*vdd} 1210.1n {1*vdd} 1309.9n {1*vdd} 1310.1n {0*vdd})
Vsleep0 sleep0_s 0 PWL(0n {0*vdd})
Vsleep1 sleep1_s 0 PWL(0n {0*vdd} 609.9n {0*vdd} 610.1n {1*vdd} 909.9n {1*vdd} 910.1n {0*vdd})
Vsleep2 sleep2_s 0 PWL(0n {0*vdd})
Vsleep3 sleep3_s 0 PWL(0n {1*vdd} 509.9n {1*vdd} 510.1n {0*vdd})
Vrst_n rst_n_s 0 PWL(0n {1*vdd})

.option klu method=gear trtol=7
.save v(clk) v(sleep0) v(sleep1) v(sleep2) v(sleep3) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) i(vvdd) v(ready0) v(ready1) v(ready2) v(ready3) v(xdut.in_ok0) v(xdut.in_ok1) v(xdut.in_ok2) v(xdut.in_ok3) v(xdut.b0_clk) v(xdut.b1_clk) v(xdut.b2_clk) v(xdut.b3_clk) v(xdut.xbank3.vddp) v(xdut.xbank1.vddp)
.tran 5n 1460n 0 5n uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata macro.txt v(clk) v(sleep0) v(sleep1) v(sleep2) v(sleep3) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) i(vvdd) v(ready0) v(ready1) v(ready2) v(ready3) v(xdut.in_ok0) v(xdut.in_ok1) v(xdut.in_ok2) v(xdut.in_ok3) v(xdut.b0_clk) v(xdut.b1_clk) v(xdut.b2_clk) v(xdut.b3_clk) v(xdut.xbank3.vddp) v(xdut.xbank1.vddp)
rusage all
.endc

.end
