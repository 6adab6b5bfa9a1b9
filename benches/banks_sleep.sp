Hoiram 1-kbit power-down with every bank asleep

.include hoiram1k_macro.sp

* clock
Vclk clk_s 0 0

* inputs with 200 ps edges
Ven en_s 0 PWL(0n {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 200000n {1*vdd} 200000.2n {0*vdd})
Vwe we_s 0 PWL(0n {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 200000n {1*vdd} 200000.2n {0*vdd})
Va0 a0_s 0 PWL(0n {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 200000n {1*vdd} 200000.2n {0*vdd})
Va1 a1_s 0 PWL(0n {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 200000n {1*vdd} 200000.2n {0*vdd})
Va2 a2_s 0 PWL(0n {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 200000n {1*vdd} 200000.2n {0*vdd})
Va3 a3_s 0 PWL(0n {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 200000n {1*vdd} 200000.2n {0*vdd})
Va4 a4_s 0 PWL(0n {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 200000n {1*vdd} 200000.2n {0*vdd})
Va5 a5_s 0 PWL(0n {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 200000n {1*vdd} 200000.2n {0*vdd})
Vbe0 be0_s 0 PWL(0n {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 200000n {1*vdd} 200000.2n {0*vdd})
Vbe1 be1_s 0 PWL(0n {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 200000n {1*vdd} 200000.2n {0*vdd})
Vdin0 din0_s 0 PWL(0n {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 200000n {1*vdd} 200000.2n {0*vdd})
Vdin1 din1_s 0 PWL(0n {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 200000n {1*vdd} 200000.2n {0*vdd})
Vdin2 din2_s 0 PWL(0n {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 200000n {1*vdd} 200000.2n {0*vdd})
Vdin3 din3_s 0 PWL(0n {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 200000n {1*vdd} 200000.2n {0*vdd})
Vdin4 din4_s 0 PWL(0n {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 200000n {1*vdd} 200000.2n {0*vdd})
Vdin5 din5_s 0 PWL(0n {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 200000n {1*vdd} 200000.2n {0*vdd})
Vdin6 din6_s 0 PWL(0n {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 200000n {1*vdd} 200000.2n {0*vdd})
Vdin7 din7_s 0 PWL(0n {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 200000n {1*vdd} 200000.2n {0*vdd})
Vdin8 din8_s 0 PWL(0n {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 200000n {1*vdd} 200000.2n {0*vdd})
Vdin9 din9_s 0 PWL(0n {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 200000n {1*vdd} 200000.2n {0*vdd})
Vdin10 din10_s 0 PWL(0n {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 200000n {1*vdd} 200000.2n {0*vdd})
Vdin11 din11_s 0 PWL(0n {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 200000n {1*vdd} 200000.2n {0*vdd})
Vdin12 din12_s 0 PWL(0n {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 200000n {1*vdd} 200000.2n {0*vdd})
Vdin13 din13_s 0 PWL(0n {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 200000n {1*vdd} 200000.2n {0*vdd})
Vdin14 din14_s 0 PWL(0n {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 200000n {1*vdd} 200000.2n {0*vdd})
Vdin15 din15_s 0 PWL(0n {0*vdd} 100n {0*vdd} 100.2n {1*vdd} 200000n {1*vdd} 200000.2n {0*vdd})
Vsleep0 sleep0_s 0 PWL(0n {1*vdd})
Vsleep1 sleep1_s 0 PWL(0n {1*vdd})
Vsleep2 sleep2_s 0 PWL(0n {1*vdd})
Vsleep3 sleep3_s 0 PWL(0n {1*vdd})
Vrst_n rst_n_s 0 PWL(0n {1*vdd})

.option klu method=gear trtol=4
.save i(vvdd) i(ven) i(vwe) i(va0) i(va1) i(va2) i(va3) i(va4) i(va5) i(vbe0) i(vbe1) i(vdin0) i(vdin1) i(vdin2) i(vdin3) i(vdin4) i(vdin5) i(vdin6) i(vdin7) i(vdin8) i(vdin9) i(vdin10) i(vdin11) i(vdin12) i(vdin13) i(vdin14) i(vdin15) i(vsleep0) i(vsleep1) i(vsleep2) i(vsleep3) i(vrst_n) v(xdut.xbank0.vddp) v(xdut.xbank1.vddp) v(xdut.xbank2.vddp) v(xdut.xbank3.vddp)
.tran 1n 400000n 0 1u uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata macro.txt i(vvdd) i(ven) i(vwe) i(va0) i(va1) i(va2) i(va3) i(va4) i(va5) i(vbe0) i(vbe1) i(vdin0) i(vdin1) i(vdin2) i(vdin3) i(vdin4) i(vdin5) i(vdin6) i(vdin7) i(vdin8) i(vdin9) i(vdin10) i(vdin11) i(vdin12) i(vdin13) i(vdin14) i(vdin15) i(vsleep0) i(vsleep1) i(vsleep2) i(vsleep3) i(vrst_n) v(xdut.xbank0.vddp) v(xdut.xbank1.vddp) v(xdut.xbank2.vddp) v(xdut.xbank3.vddp)
rusage all
.endc

.end
