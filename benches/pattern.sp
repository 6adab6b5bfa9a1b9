Hoiram pattern at 10 MHz

.include hoiram_macro.sp

* clock
Vclk clk_s 0 PULSE(0 {vdd} 99.9n 200p 200p 49.8n 100n)

* inputs with 200 ps edges
Ven en_s 0 PWL(0n {0*vdd} 149.9n {0*vdd} 150.1n {1*vdd})
Vwe we_s 0 PWL(0n {0*vdd} 149.9n {0*vdd} 150.1n {1*vdd} 249.9n {1*vdd} 250.1n {0*vdd} 349.9n {0*vdd} 350.1n {1*vdd} 449.9n {1*vdd} 450.1n {0*vdd} 549.9n {0*vdd} 550.1n {1*vdd} 649.9n {1*vdd} 650.1n {0*vdd} 749.9n {0*vdd} 750.1n {1*vdd} 849.9n {1*vdd} 850.1n {0*vdd} 949.9n {0*vdd} 950.1n {1*vdd} 1049.9n {1*vdd} 1050.1n {0*vdd} 1149.9n {0*vdd} 1150.1n {1*vdd} 1249.9n {1*vdd} 1250.1n {0*vdd} 1349.9n {0*vdd} 1350.1n {1*vdd} 1449.9n {1*vdd} 1450.1n {0*vdd} 1549.9n {0*vdd} 1550.1n {1*vdd} 1649.9n {1*vdd} 1650.1n {0*vdd})
Va0 a0_s 0 PWL(0n {0*vdd} 349.9n {0*vdd} 350.1n {1*vdd} 649.9n {1*vdd} 650.1n {0*vdd} 849.9n {0*vdd} 850.1n {1*vdd} 949.9n {1*vdd} 950.1n {0*vdd} 1149.9n {0*vdd} 1150.1n {1*vdd} 1249.9n {1*vdd} 1250.1n {0*vdd} 1349.9n {0*vdd} 1350.1n {1*vdd} 1549.9n {1*vdd} 1550.1n {0*vdd} 1749.9n {0*vdd} 1750.1n {1*vdd} 1849.9n {1*vdd} 1850.1n {0*vdd})
Va1 a1_s 0 PWL(0n {0*vdd} 349.9n {0*vdd} 350.1n {1*vdd} 549.9n {1*vdd} 550.1n {0*vdd} 749.9n {0*vdd} 750.1n {1*vdd} 849.9n {1*vdd} 850.1n {0*vdd} 1049.9n {0*vdd} 1050.1n {1*vdd} 1249.9n {1*vdd} 1250.1n {0*vdd} 1449.9n {0*vdd} 1450.1n {1*vdd} 1849.9n {1*vdd} 1850.1n {0*vdd})
Va2 a2_s 0 PWL(0n {0*vdd} 349.9n {0*vdd} 350.1n {1*vdd} 649.9n {1*vdd} 650.1n {0*vdd} 849.9n {0*vdd} 850.1n {1*vdd} 949.9n {1*vdd} 950.1n {0*vdd} 1149.9n {0*vdd} 1150.1n {1*vdd} 1249.9n {1*vdd} 1250.1n {0*vdd} 1349.9n {0*vdd} 1350.1n {1*vdd} 1549.9n {1*vdd} 1550.1n {0*vdd} 1849.9n {0*vdd} 1850.1n {1*vdd})
Va3 a3_s 0 PWL(0n {0*vdd} 349.9n {0*vdd} 350.1n {1*vdd} 549.9n {1*vdd} 550.1n {0*vdd} 749.9n {0*vdd} 750.1n {1*vdd} 849.9n {1*vdd} 850.1n {0*vdd} 1049.9n {0*vdd} 1050.1n {1*vdd} 1249.9n {1*vdd} 1250.1n {0*vdd} 1449.9n {0*vdd} 1450.1n {1*vdd} 1749.9n {1*vdd} 1750.1n {0*vdd} 1849.9n {0*vdd} 1850.1n {1*vdd})
Vbe0 be0_s 0 PWL(0n {1*vdd})
Vbe1 be1_s 0 PWL(0n {1*vdd})
Vdin0 din0_s 0 PWL(0n {0*vdd} 349.9n {0*vdd} 350.1n {1*vdd} 449.9n {1*vdd} 450.1n {0*vdd} 549.9n {0*vdd} 550.1n {1*vdd} 649.9n {1*vdd} 650.1n {0*vdd} 949.9n {0*vdd} 950.1n {1*vdd} 1049.9n {1*vdd} 1050.1n {0*vdd} 1549.9n {0*vdd} 1550.1n {1*vdd} 1649.9n {1*vdd} 1650.1n {0*vdd})
Vdin1 din1_s 0 PWL(0n {0*vdd} 149.9n {0*vdd} 150.1n {1*vdd} 249.9n {1*vdd} 250.1n {0*vdd} 749.9n {0*vdd} 750.1n {1*vdd} 849.9n {1*vdd} 850.1n {0*vdd} 1149.9n {0*vdd} 1150.1n {1*vdd} 1249.9n {1*vdd} 1250.1n {0*vdd} 1349.9n {0*vdd} 1350.1n {1*vdd} 1449.9n {1*vdd} 1450.1n {0*vdd})
Vdin2 din2_s 0 PWL(0n {0*vdd} 349.9n {0*vdd} 350.1n {1*vdd} 449.9n {1*vdd} 450.1n {0*vdd} 549.9n {0*vdd} 550.1n {1*vdd} 649.9n {1*vdd} 650.1n {0*vdd} 949.9n {0*vdd} 950.1n {1*vdd} 1049.9n {1*vdd} 1050.1n {0*vdd} 1549.9n {0*vdd} 1550.1n {1*vdd} 1649.9n {1*vdd} 1650.1n {0*vdd})
Vdin3 din3_s 0 PWL(0n {0*vdd} 149.9n {0*vdd} 150.1n {1*vdd} 249.9n {1*vdd} 250.1n {0*vdd} 749.9n {0*vdd} 750.1n {1*vdd} 849.9n {1*vdd} 850.1n {0*vdd} 1149.9n {0*vdd} 1150.1n {1*vdd} 1249.9n {1*vdd} 1250.1n {0*vdd} 1349.9n {0*vdd} 1350.1n {1*vdd} 1449.9n {1*vdd} 1450.1n {0*vdd})
Vdin4 din4_s 0 PWL(0n {0*vdd} 349.9n {0*vdd} 350.1n {1*vdd} 449.9n {1*vdd} 450.1n {0*vdd} 549.9n {0*vdd} 550.1n {1*vdd} 649.9n {1*vdd} 650.1n {0*vdd} 949.9n {0*vdd} 950.1n {1*vdd} 1049.9n {1*vdd} 1050.1n {0*vdd} 1549.9n {0*vdd} 1550.1n {1*vdd} 1649.9n {1*vdd} 1650.1n {0*vdd})
Vdin5 din5_s 0 PWL(0n {0*vdd} 149.9n {0*vdd} 150.1n {1*vdd} 249.9n {1*vdd} 250.1n {0*vdd} 749.9n {0*vdd} 750.1n {1*vdd} 849.9n {1*vdd} 850.1n {0*vdd} 1149.9n {0*vdd} 1150.1n {1*vdd} 1249.9n {1*vdd} 1250.1n {0*vdd} 1349.9n {0*vdd} 1350.1n {1*vdd} 1449.9n {1*vdd} 1450.1n {0*vdd})
Vdin6 din6_s 0 PWL(0n {0*vdd} 349.9n {0*vdd} 350.1n {1*vdd} 449.9n {1*vdd} 450.1n {0*vdd} 549.9n {0*vdd} 550.1n {1*vdd} 649.9n {1*vdd} 650.1n {0*vdd} 949.9n {0*vdd} 950.1n {1*vdd} 1049.9n {1*vdd} 1050.1n {0*vdd} 1549.9n {0*vdd} 1550.1n {1*vdd} 1649.9n {1*vdd} 1650.1n {0*vdd})
Vdin7 din7_s 0 PWL(0n {0*vdd} 149.9n {0*vdd} 150.1n {1*vdd} 249.9n {1*vdd} 250.1n {0*vdd} 749.9n {0*vdd} 750.1n {1*vdd} 849.9n {1*vdd} 850.1n {0*vdd} 1149.9n {0*vdd} 1150.1n {1*vdd} 1249.9n {1*vdd} 1250.1n {0*vdd} 1349.9n {0*vdd} 1350.1n {1*vdd} 1449.9n {1*vdd} 1450.1n {0*vdd})
Vdin8 din8_s 0 PWL(0n {0*vdd} 349.9n {0*vdd} 350.1n {1*vdd} 449.9n {1*vdd} 450.1n {0*vdd} 549.9n {0*vdd} 550.1n {1*vdd} 649.9n {1*vdd} 650.1n {0*vdd} 949.9n {0*vdd} 950.1n {1*vdd} 1049.9n {1*vdd} 1050.1n {0*vdd} 1549.9n {0*vdd} 1550.1n {1*vdd} 1649.9n {1*vdd} 1650.1n {0*vdd})
Vdin9 din9_s 0 PWL(0n {0*vdd} 149.9n {0*vdd} 150.1n {1*vdd} 249.9n {1*vdd} 250.1n {0*vdd} 749.9n {0*vdd} 750.1n {1*vdd} 849.9n {1*vdd} 850.1n {0*vdd} 1149.9n {0*vdd} 1150.1n {1*vdd} 1249.9n {1*vdd} 1250.1n {0*vdd} 1349.9n {0*vdd} 1350.1n {1*vdd} 1449.9n {1*vdd} 1450.1n {0*vdd})
Vdin10 din10_s 0 PWL(0n {0*vdd} 349.9n {0*vdd} 350.1n {1*vdd} 449.9n {1*vdd} 450.1n {0*vdd} 549.9n {0*vdd} 550.1n {1*vdd} 649.9n {1*vdd} 650.1n {0*vdd} 949.9n {0*vdd} 950.1n {1*vdd} 1049.9n {1*vdd} 1050.1n {0*vdd} 1549.9n {0*vdd} 1550.1n {1*vdd} 1649.9n {1*vdd} 1650.1n {0*vdd})
Vdin11 din11_s 0 PWL(0n {0*vdd} 149.9n {0*vdd} 150.1n {1*vdd} 249.9n {1*vdd} 250.1n {0*vdd} 749.9n {0*vdd} 750.1n {1*vdd} 849.9n {1*vdd} 850.1n {0*vdd} 1149.9n {0*vdd} 1150.1n {1*vdd} 1249.9n {1*vdd} 1250.1n {0*vdd} 1349.9n {0*vdd} 1350.1n {1*vdd} 1449.9n {1*vdd} 1450.1n {0*vdd})
Vdin12 din12_s 0 PWL(0n {0*vdd} 349.9n {0*vdd} 350.1n {1*vdd} 449.9n {1*vdd} 450.1n {0*vdd} 549.9n {0*vdd} 550.1n {1*vdd} 649.9n {1*vdd} 650.1n {0*vdd} 949.9n {0*vdd} 950.1n {1*vdd} 1049.9n {1*vdd} 1050.1n {0*vdd} 1549.9n {0*vdd} 1550.1n {1*vdd} 1649.9n {1*vdd} 1650.1n {0*vdd})
Vdin13 din13_s 0 PWL(0n {0*vdd} 149.9n {0*vdd} 150.1n {1*vdd} 249.9n {1*vdd} 250.1n {0*vdd} 749.9n {0*vdd} 750.1n {1*vdd} 849.9n {1*vdd} 850.1n {0*vdd} 1149.9n {0*vdd} 1150.1n {1*vdd} 1249.9n {1*vdd} 1250.1n {0*vdd} 1349.9n {0*vdd} 1350.1n {1*vdd} 1449.9n {1*vdd} 1450.1n {0*vdd})
Vdin14 din14_s 0 PWL(0n {0*vdd} 349.9n {0*vdd} 350.1n {1*vdd} 449.9n {1*vdd} 450.1n {0*vdd} 549.9n {0*vdd} 550.1n {1*vdd} 649.9n {1*vdd} 650.1n {0*vdd} 949.9n {0*vdd} 950.1n {1*vdd} 1049.9n {1*vdd} 1050.1n {0*vdd} 1549.9n {0*vdd} 1550.1n {1*vdd} 1649.9n {1*vdd} 1650.1n {0*vdd})
Vdin15 din15_s 0 PWL(0n {0*vdd} 149.9n {0*vdd} 150.1n {1*vdd} 249.9n {1*vdd} 250.1n {0*vdd} 749.9n {0*vdd} 750.1n {1*vdd} 849.9n {1*vdd} 850.1n {0*vdd} 1149.9n {0*vdd} 1150.1n {1*vdd} 1249.9n {1*vdd} 1250.1n {0*vdd} 1349.9n {0*vdd} 1350.1n {1*vdd} 1449.9n {1*vdd} 1450.1n {0*vdd})
Vsleep sleep_s 0 PWL(0n {0*vdd})
Vrst_n rst_n_s 0 PWL(0n {0*vdd} 30n {0*vdd} 30.2n {1*vdd})

* stored pattern
.ic v(xdut.xcol0.q0)={1*vdd} v(xdut.xcol0.qb0)={0*vdd}
.ic v(xdut.xcol1.q0)={0*vdd} v(xdut.xcol1.qb0)={1*vdd}
.ic v(xdut.xcol2.q0)={1*vdd} v(xdut.xcol2.qb0)={0*vdd}
.ic v(xdut.xcol3.q0)={0*vdd} v(xdut.xcol3.qb0)={1*vdd}
.ic v(xdut.xcol4.q0)={1*vdd} v(xdut.xcol4.qb0)={0*vdd}
.ic v(xdut.xcol5.q0)={0*vdd} v(xdut.xcol5.qb0)={1*vdd}
.ic v(xdut.xcol6.q0)={1*vdd} v(xdut.xcol6.qb0)={0*vdd}
.ic v(xdut.xcol7.q0)={0*vdd} v(xdut.xcol7.qb0)={1*vdd}
.ic v(xdut.xcol8.q0)={1*vdd} v(xdut.xcol8.qb0)={0*vdd}
.ic v(xdut.xcol9.q0)={0*vdd} v(xdut.xcol9.qb0)={1*vdd}
.ic v(xdut.xcol10.q0)={1*vdd} v(xdut.xcol10.qb0)={0*vdd}
.ic v(xdut.xcol11.q0)={0*vdd} v(xdut.xcol11.qb0)={1*vdd}
.ic v(xdut.xcol12.q0)={1*vdd} v(xdut.xcol12.qb0)={0*vdd}
.ic v(xdut.xcol13.q0)={0*vdd} v(xdut.xcol13.qb0)={1*vdd}
.ic v(xdut.xcol14.q0)={1*vdd} v(xdut.xcol14.qb0)={0*vdd}
.ic v(xdut.xcol15.q0)={0*vdd} v(xdut.xcol15.qb0)={1*vdd}
.ic v(xdut.xcol0.q1)={0*vdd} v(xdut.xcol0.qb1)={1*vdd}
.ic v(xdut.xcol1.q1)={1*vdd} v(xdut.xcol1.qb1)={0*vdd}
.ic v(xdut.xcol2.q1)={0*vdd} v(xdut.xcol2.qb1)={1*vdd}
.ic v(xdut.xcol3.q1)={1*vdd} v(xdut.xcol3.qb1)={0*vdd}
.ic v(xdut.xcol4.q1)={0*vdd} v(xdut.xcol4.qb1)={1*vdd}
.ic v(xdut.xcol5.q1)={1*vdd} v(xdut.xcol5.qb1)={0*vdd}
.ic v(xdut.xcol6.q1)={0*vdd} v(xdut.xcol6.qb1)={1*vdd}
.ic v(xdut.xcol7.q1)={1*vdd} v(xdut.xcol7.qb1)={0*vdd}
.ic v(xdut.xcol8.q1)={0*vdd} v(xdut.xcol8.qb1)={1*vdd}
.ic v(xdut.xcol9.q1)={1*vdd} v(xdut.xcol9.qb1)={0*vdd}
.ic v(xdut.xcol10.q1)={0*vdd} v(xdut.xcol10.qb1)={1*vdd}
.ic v(xdut.xcol11.q1)={1*vdd} v(xdut.xcol11.qb1)={0*vdd}
.ic v(xdut.xcol12.q1)={0*vdd} v(xdut.xcol12.qb1)={1*vdd}
.ic v(xdut.xcol13.q1)={1*vdd} v(xdut.xcol13.qb1)={0*vdd}
.ic v(xdut.xcol14.q1)={0*vdd} v(xdut.xcol14.qb1)={1*vdd}
.ic v(xdut.xcol15.q1)={1*vdd} v(xdut.xcol15.qb1)={0*vdd}
.ic v(xdut.xcol0.q2)={1*vdd} v(xdut.xcol0.qb2)={0*vdd}
.ic v(xdut.xcol1.q2)={0*vdd} v(xdut.xcol1.qb2)={1*vdd}
.ic v(xdut.xcol2.q2)={1*vdd} v(xdut.xcol2.qb2)={0*vdd}
.ic v(xdut.xcol3.q2)={0*vdd} v(xdut.xcol3.qb2)={1*vdd}
.ic v(xdut.xcol4.q2)={1*vdd} v(xdut.xcol4.qb2)={0*vdd}
.ic v(xdut.xcol5.q2)={0*vdd} v(xdut.xcol5.qb2)={1*vdd}
.ic v(xdut.xcol6.q2)={1*vdd} v(xdut.xcol6.qb2)={0*vdd}
.ic v(xdut.xcol7.q2)={0*vdd} v(xdut.xcol7.qb2)={1*vdd}
.ic v(xdut.xcol8.q2)={1*vdd} v(xdut.xcol8.qb2)={0*vdd}
.ic v(xdut.xcol9.q2)={0*vdd} v(xdut.xcol9.qb2)={1*vdd}
.ic v(xdut.xcol10.q2)={1*vdd} v(xdut.xcol10.qb2)={0*vdd}
.ic v(xdut.xcol11.q2)={0*vdd} v(xdut.xcol11.qb2)={1*vdd}
.ic v(xdut.xcol12.q2)={1*vdd} v(xdut.xcol12.qb2)={0*vdd}
.ic v(xdut.xcol13.q2)={0*vdd} v(xdut.xcol13.qb2)={1*vdd}
.ic v(xdut.xcol14.q2)={1*vdd} v(xdut.xcol14.qb2)={0*vdd}
.ic v(xdut.xcol15.q2)={0*vdd} v(xdut.xcol15.qb2)={1*vdd}
.ic v(xdut.xcol0.q3)={1*vdd} v(xdut.xcol0.qb3)={0*vdd}
.ic v(xdut.xcol1.q3)={1*vdd} v(xdut.xcol1.qb3)={0*vdd}
.ic v(xdut.xcol2.q3)={1*vdd} v(xdut.xcol2.qb3)={0*vdd}
.ic v(xdut.xcol3.q3)={1*vdd} v(xdut.xcol3.qb3)={0*vdd}
.ic v(xdut.xcol4.q3)={1*vdd} v(xdut.xcol4.qb3)={0*vdd}
.ic v(xdut.xcol5.q3)={1*vdd} v(xdut.xcol5.qb3)={0*vdd}
.ic v(xdut.xcol6.q3)={1*vdd} v(xdut.xcol6.qb3)={0*vdd}
.ic v(xdut.xcol7.q3)={1*vdd} v(xdut.xcol7.qb3)={0*vdd}
.ic v(xdut.xcol8.q3)={1*vdd} v(xdut.xcol8.qb3)={0*vdd}
.ic v(xdut.xcol9.q3)={1*vdd} v(xdut.xcol9.qb3)={0*vdd}
.ic v(xdut.xcol10.q3)={1*vdd} v(xdut.xcol10.qb3)={0*vdd}
.ic v(xdut.xcol11.q3)={1*vdd} v(xdut.xcol11.qb3)={0*vdd}
.ic v(xdut.xcol12.q3)={1*vdd} v(xdut.xcol12.qb3)={0*vdd}
.ic v(xdut.xcol13.q3)={1*vdd} v(xdut.xcol13.qb3)={0*vdd}
.ic v(xdut.xcol14.q3)={1*vdd} v(xdut.xcol14.qb3)={0*vdd}
.ic v(xdut.xcol15.q3)={1*vdd} v(xdut.xcol15.qb3)={0*vdd}
.ic v(xdut.xcol0.q4)={1*vdd} v(xdut.xcol0.qb4)={0*vdd}
.ic v(xdut.xcol1.q4)={0*vdd} v(xdut.xcol1.qb4)={1*vdd}
.ic v(xdut.xcol2.q4)={1*vdd} v(xdut.xcol2.qb4)={0*vdd}
.ic v(xdut.xcol3.q4)={0*vdd} v(xdut.xcol3.qb4)={1*vdd}
.ic v(xdut.xcol4.q4)={1*vdd} v(xdut.xcol4.qb4)={0*vdd}
.ic v(xdut.xcol5.q4)={0*vdd} v(xdut.xcol5.qb4)={1*vdd}
.ic v(xdut.xcol6.q4)={1*vdd} v(xdut.xcol6.qb4)={0*vdd}
.ic v(xdut.xcol7.q4)={0*vdd} v(xdut.xcol7.qb4)={1*vdd}
.ic v(xdut.xcol8.q4)={1*vdd} v(xdut.xcol8.qb4)={0*vdd}
.ic v(xdut.xcol9.q4)={0*vdd} v(xdut.xcol9.qb4)={1*vdd}
.ic v(xdut.xcol10.q4)={1*vdd} v(xdut.xcol10.qb4)={0*vdd}
.ic v(xdut.xcol11.q4)={0*vdd} v(xdut.xcol11.qb4)={1*vdd}
.ic v(xdut.xcol12.q4)={1*vdd} v(xdut.xcol12.qb4)={0*vdd}
.ic v(xdut.xcol13.q4)={0*vdd} v(xdut.xcol13.qb4)={1*vdd}
.ic v(xdut.xcol14.q4)={1*vdd} v(xdut.xcol14.qb4)={0*vdd}
.ic v(xdut.xcol15.q4)={0*vdd} v(xdut.xcol15.qb4)={1*vdd}
.ic v(xdut.xcol0.q5)={0*vdd} v(xdut.xcol0.qb5)={1*vdd}
.ic v(xdut.xcol1.q5)={1*vdd} v(xdut.xcol1.qb5)={0*vdd}
.ic v(xdut.xcol2.q5)={0*vdd} v(xdut.xcol2.qb5)={1*vdd}
.ic v(xdut.xcol3.q5)={1*vdd} v(xdut.xcol3.qb5)={0*vdd}
.ic v(xdut.xcol4.q5)={0*vdd} v(xdut.xcol4.qb5)={1*vdd}
.ic v(xdut.xcol5.q5)={1*vdd} v(xdut.xcol5.qb5)={0*vdd}
.ic v(xdut.xcol6.q5)={0*vdd} v(xdut.xcol6.qb5)={1*vdd}
.ic v(xdut.xcol7.q5)={1*vdd} v(xdut.xcol7.qb5)={0*vdd}
.ic v(xdut.xcol8.q5)={0*vdd} v(xdut.xcol8.qb5)={1*vdd}
.ic v(xdut.xcol9.q5)={1*vdd} v(xdut.xcol9.qb5)={0*vdd}
.ic v(xdut.xcol10.q5)={0*vdd} v(xdut.xcol10.qb5)={1*vdd}
.ic v(xdut.xcol11.q5)={1*vdd} v(xdut.xcol11.qb5)={0*vdd}
.ic v(xdut.xcol12.q5)={0*vdd} v(xdut.xcol12.qb5)={1*vdd}
.ic v(xdut.xcol13.q5)={1*vdd} v(xdut.xcol13.qb5)={0*vdd}
.ic v(xdut.xcol14.q5)={0*vdd} v(xdut.xcol14.qb5)={1*vdd}
.ic v(xdut.xcol15.q5)={1*vdd} v(xdut.xcol15.qb5)={0*vdd}
.ic v(xdut.xcol0.q6)={1*vdd} v(xdut.xcol0.qb6)={0*vdd}
.ic v(xdut.xcol1.q6)={0*vdd} v(xdut.xcol1.qb6)={1*vdd}
.ic v(xdut.xcol2.q6)={1*vdd} v(xdut.xcol2.qb6)={0*vdd}
.ic v(xdut.xcol3.q6)={0*vdd} v(xdut.xcol3.qb6)={1*vdd}
.ic v(xdut.xcol4.q6)={1*vdd} v(xdut.xcol4.qb6)={0*vdd}
.ic v(xdut.xcol5.q6)={0*vdd} v(xdut.xcol5.qb6)={1*vdd}
.ic v(xdut.xcol6.q6)={1*vdd} v(xdut.xcol6.qb6)={0*vdd}
.ic v(xdut.xcol7.q6)={0*vdd} v(xdut.xcol7.qb6)={1*vdd}
.ic v(xdut.xcol8.q6)={1*vdd} v(xdut.xcol8.qb6)={0*vdd}
.ic v(xdut.xcol9.q6)={0*vdd} v(xdut.xcol9.qb6)={1*vdd}
.ic v(xdut.xcol10.q6)={1*vdd} v(xdut.xcol10.qb6)={0*vdd}
.ic v(xdut.xcol11.q6)={0*vdd} v(xdut.xcol11.qb6)={1*vdd}
.ic v(xdut.xcol12.q6)={1*vdd} v(xdut.xcol12.qb6)={0*vdd}
.ic v(xdut.xcol13.q6)={0*vdd} v(xdut.xcol13.qb6)={1*vdd}
.ic v(xdut.xcol14.q6)={1*vdd} v(xdut.xcol14.qb6)={0*vdd}
.ic v(xdut.xcol15.q6)={0*vdd} v(xdut.xcol15.qb6)={1*vdd}
.ic v(xdut.xcol0.q7)={0*vdd} v(xdut.xcol0.qb7)={1*vdd}
.ic v(xdut.xcol1.q7)={1*vdd} v(xdut.xcol1.qb7)={0*vdd}
.ic v(xdut.xcol2.q7)={0*vdd} v(xdut.xcol2.qb7)={1*vdd}
.ic v(xdut.xcol3.q7)={1*vdd} v(xdut.xcol3.qb7)={0*vdd}
.ic v(xdut.xcol4.q7)={0*vdd} v(xdut.xcol4.qb7)={1*vdd}
.ic v(xdut.xcol5.q7)={1*vdd} v(xdut.xcol5.qb7)={0*vdd}
.ic v(xdut.xcol6.q7)={0*vdd} v(xdut.xcol6.qb7)={1*vdd}
.ic v(xdut.xcol7.q7)={1*vdd} v(xdut.xcol7.qb7)={0*vdd}
.ic v(xdut.xcol8.q7)={0*vdd} v(xdut.xcol8.qb7)={1*vdd}
.ic v(xdut.xcol9.q7)={1*vdd} v(xdut.xcol9.qb7)={0*vdd}
.ic v(xdut.xcol10.q7)={0*vdd} v(xdut.xcol10.qb7)={1*vdd}
.ic v(xdut.xcol11.q7)={1*vdd} v(xdut.xcol11.qb7)={0*vdd}
.ic v(xdut.xcol12.q7)={0*vdd} v(xdut.xcol12.qb7)={1*vdd}
.ic v(xdut.xcol13.q7)={1*vdd} v(xdut.xcol13.qb7)={0*vdd}
.ic v(xdut.xcol14.q7)={0*vdd} v(xdut.xcol14.qb7)={1*vdd}
.ic v(xdut.xcol15.q7)={1*vdd} v(xdut.xcol15.qb7)={0*vdd}
.ic v(xdut.xcol0.q8)={1*vdd} v(xdut.xcol0.qb8)={0*vdd}
.ic v(xdut.xcol1.q8)={0*vdd} v(xdut.xcol1.qb8)={1*vdd}
.ic v(xdut.xcol2.q8)={1*vdd} v(xdut.xcol2.qb8)={0*vdd}
.ic v(xdut.xcol3.q8)={0*vdd} v(xdut.xcol3.qb8)={1*vdd}
.ic v(xdut.xcol4.q8)={1*vdd} v(xdut.xcol4.qb8)={0*vdd}
.ic v(xdut.xcol5.q8)={0*vdd} v(xdut.xcol5.qb8)={1*vdd}
.ic v(xdut.xcol6.q8)={1*vdd} v(xdut.xcol6.qb8)={0*vdd}
.ic v(xdut.xcol7.q8)={0*vdd} v(xdut.xcol7.qb8)={1*vdd}
.ic v(xdut.xcol8.q8)={1*vdd} v(xdut.xcol8.qb8)={0*vdd}
.ic v(xdut.xcol9.q8)={0*vdd} v(xdut.xcol9.qb8)={1*vdd}
.ic v(xdut.xcol10.q8)={1*vdd} v(xdut.xcol10.qb8)={0*vdd}
.ic v(xdut.xcol11.q8)={0*vdd} v(xdut.xcol11.qb8)={1*vdd}
.ic v(xdut.xcol12.q8)={1*vdd} v(xdut.xcol12.qb8)={0*vdd}
.ic v(xdut.xcol13.q8)={0*vdd} v(xdut.xcol13.qb8)={1*vdd}
.ic v(xdut.xcol14.q8)={1*vdd} v(xdut.xcol14.qb8)={0*vdd}
.ic v(xdut.xcol15.q8)={0*vdd} v(xdut.xcol15.qb8)={1*vdd}
.ic v(xdut.xcol0.q9)={0*vdd} v(xdut.xcol0.qb9)={1*vdd}
.ic v(xdut.xcol1.q9)={1*vdd} v(xdut.xcol1.qb9)={0*vdd}
.ic v(xdut.xcol2.q9)={0*vdd} v(xdut.xcol2.qb9)={1*vdd}
.ic v(xdut.xcol3.q9)={1*vdd} v(xdut.xcol3.qb9)={0*vdd}
.ic v(xdut.xcol4.q9)={0*vdd} v(xdut.xcol4.qb9)={1*vdd}
.ic v(xdut.xcol5.q9)={1*vdd} v(xdut.xcol5.qb9)={0*vdd}
.ic v(xdut.xcol6.q9)={0*vdd} v(xdut.xcol6.qb9)={1*vdd}
.ic v(xdut.xcol7.q9)={1*vdd} v(xdut.xcol7.qb9)={0*vdd}
.ic v(xdut.xcol8.q9)={0*vdd} v(xdut.xcol8.qb9)={1*vdd}
.ic v(xdut.xcol9.q9)={1*vdd} v(xdut.xcol9.qb9)={0*vdd}
.ic v(xdut.xcol10.q9)={0*vdd} v(xdut.xcol10.qb9)={1*vdd}
.ic v(xdut.xcol11.q9)={1*vdd} v(xdut.xcol11.qb9)={0*vdd}
.ic v(xdut.xcol12.q9)={0*vdd} v(xdut.xcol12.qb9)={1*vdd}
.ic v(xdut.xcol13.q9)={1*vdd} v(xdut.xcol13.qb9)={0*vdd}
.ic v(xdut.xcol14.q9)={0*vdd} v(xdut.xcol14.qb9)={1*vdd}
.ic v(xdut.xcol15.q9)={1*vdd} v(xdut.xcol15.qb9)={0*vdd}
.ic v(xdut.xcol0.q10)={1*vdd} v(xdut.xcol0.qb10)={0*vdd}
.ic v(xdut.xcol1.q10)={0*vdd} v(xdut.xcol1.qb10)={1*vdd}
.ic v(xdut.xcol2.q10)={1*vdd} v(xdut.xcol2.qb10)={0*vdd}
.ic v(xdut.xcol3.q10)={0*vdd} v(xdut.xcol3.qb10)={1*vdd}
.ic v(xdut.xcol4.q10)={1*vdd} v(xdut.xcol4.qb10)={0*vdd}
.ic v(xdut.xcol5.q10)={0*vdd} v(xdut.xcol5.qb10)={1*vdd}
.ic v(xdut.xcol6.q10)={1*vdd} v(xdut.xcol6.qb10)={0*vdd}
.ic v(xdut.xcol7.q10)={0*vdd} v(xdut.xcol7.qb10)={1*vdd}
.ic v(xdut.xcol8.q10)={1*vdd} v(xdut.xcol8.qb10)={0*vdd}
.ic v(xdut.xcol9.q10)={0*vdd} v(xdut.xcol9.qb10)={1*vdd}
.ic v(xdut.xcol10.q10)={1*vdd} v(xdut.xcol10.qb10)={0*vdd}
.ic v(xdut.xcol11.q10)={0*vdd} v(xdut.xcol11.qb10)={1*vdd}
.ic v(xdut.xcol12.q10)={1*vdd} v(xdut.xcol12.qb10)={0*vdd}
.ic v(xdut.xcol13.q10)={0*vdd} v(xdut.xcol13.qb10)={1*vdd}
.ic v(xdut.xcol14.q10)={1*vdd} v(xdut.xcol14.qb10)={0*vdd}
.ic v(xdut.xcol15.q10)={0*vdd} v(xdut.xcol15.qb10)={1*vdd}
.ic v(xdut.xcol0.q11)={0*vdd} v(xdut.xcol0.qb11)={1*vdd}
.ic v(xdut.xcol1.q11)={1*vdd} v(xdut.xcol1.qb11)={0*vdd}
.ic v(xdut.xcol2.q11)={0*vdd} v(xdut.xcol2.qb11)={1*vdd}
.ic v(xdut.xcol3.q11)={1*vdd} v(xdut.xcol3.qb11)={0*vdd}
.ic v(xdut.xcol4.q11)={0*vdd} v(xdut.xcol4.qb11)={1*vdd}
.ic v(xdut.xcol5.q11)={1*vdd} v(xdut.xcol5.qb11)={0*vdd}
.ic v(xdut.xcol6.q11)={0*vdd} v(xdut.xcol6.qb11)={1*vdd}
.ic v(xdut.xcol7.q11)={1*vdd} v(xdut.xcol7.qb11)={0*vdd}
.ic v(xdut.xcol8.q11)={0*vdd} v(xdut.xcol8.qb11)={1*vdd}
.ic v(xdut.xcol9.q11)={1*vdd} v(xdut.xcol9.qb11)={0*vdd}
.ic v(xdut.xcol10.q11)={0*vdd} v(xdut.xcol10.qb11)={1*vdd}
.ic v(xdut.xcol11.q11)={1*vdd} v(xdut.xcol11.qb11)={0*vdd}
.ic v(xdut.xcol12.q11)={0*vdd} v(xdut.xcol12.qb11)={1*vdd}
.ic v(xdut.xcol13.q11)={1*vdd} v(xdut.xcol13.qb11)={0*vdd}
.ic v(xdut.xcol14.q11)={0*vdd} v(xdut.xcol14.qb11)={1*vdd}
.ic v(xdut.xcol15.q11)={1*vdd} v(xdut.xcol15.qb11)={0*vdd}
.ic v(xdut.xcol0.q12)={0*vdd} v(xdut.xcol0.qb12)={1*vdd}
.ic v(xdut.xcol1.q12)={0*vdd} v(xdut.xcol1.qb12)={1*vdd}
.ic v(xdut.xcol2.q12)={0*vdd} v(xdut.xcol2.qb12)={1*vdd}
.ic v(xdut.xcol3.q12)={0*vdd} v(xdut.xcol3.qb12)={1*vdd}
.ic v(xdut.xcol4.q12)={0*vdd} v(xdut.xcol4.qb12)={1*vdd}
.ic v(xdut.xcol5.q12)={0*vdd} v(xdut.xcol5.qb12)={1*vdd}
.ic v(xdut.xcol6.q12)={0*vdd} v(xdut.xcol6.qb12)={1*vdd}
.ic v(xdut.xcol7.q12)={0*vdd} v(xdut.xcol7.qb12)={1*vdd}
.ic v(xdut.xcol8.q12)={0*vdd} v(xdut.xcol8.qb12)={1*vdd}
.ic v(xdut.xcol9.q12)={0*vdd} v(xdut.xcol9.qb12)={1*vdd}
.ic v(xdut.xcol10.q12)={0*vdd} v(xdut.xcol10.qb12)={1*vdd}
.ic v(xdut.xcol11.q12)={0*vdd} v(xdut.xcol11.qb12)={1*vdd}
.ic v(xdut.xcol12.q12)={0*vdd} v(xdut.xcol12.qb12)={1*vdd}
.ic v(xdut.xcol13.q12)={0*vdd} v(xdut.xcol13.qb12)={1*vdd}
.ic v(xdut.xcol14.q12)={0*vdd} v(xdut.xcol14.qb12)={1*vdd}
.ic v(xdut.xcol15.q12)={0*vdd} v(xdut.xcol15.qb12)={1*vdd}
.ic v(xdut.xcol0.q13)={0*vdd} v(xdut.xcol0.qb13)={1*vdd}
.ic v(xdut.xcol1.q13)={1*vdd} v(xdut.xcol1.qb13)={0*vdd}
.ic v(xdut.xcol2.q13)={0*vdd} v(xdut.xcol2.qb13)={1*vdd}
.ic v(xdut.xcol3.q13)={1*vdd} v(xdut.xcol3.qb13)={0*vdd}
.ic v(xdut.xcol4.q13)={0*vdd} v(xdut.xcol4.qb13)={1*vdd}
.ic v(xdut.xcol5.q13)={1*vdd} v(xdut.xcol5.qb13)={0*vdd}
.ic v(xdut.xcol6.q13)={0*vdd} v(xdut.xcol6.qb13)={1*vdd}
.ic v(xdut.xcol7.q13)={1*vdd} v(xdut.xcol7.qb13)={0*vdd}
.ic v(xdut.xcol8.q13)={0*vdd} v(xdut.xcol8.qb13)={1*vdd}
.ic v(xdut.xcol9.q13)={1*vdd} v(xdut.xcol9.qb13)={0*vdd}
.ic v(xdut.xcol10.q13)={0*vdd} v(xdut.xcol10.qb13)={1*vdd}
.ic v(xdut.xcol11.q13)={1*vdd} v(xdut.xcol11.qb13)={0*vdd}
.ic v(xdut.xcol12.q13)={0*vdd} v(xdut.xcol12.qb13)={1*vdd}
.ic v(xdut.xcol13.q13)={1*vdd} v(xdut.xcol13.qb13)={0*vdd}
.ic v(xdut.xcol14.q13)={0*vdd} v(xdut.xcol14.qb13)={1*vdd}
.ic v(xdut.xcol15.q13)={1*vdd} v(xdut.xcol15.qb13)={0*vdd}
.ic v(xdut.xcol0.q14)={1*vdd} v(xdut.xcol0.qb14)={0*vdd}
.ic v(xdut.xcol1.q14)={0*vdd} v(xdut.xcol1.qb14)={1*vdd}
.ic v(xdut.xcol2.q14)={1*vdd} v(xdut.xcol2.qb14)={0*vdd}
.ic v(xdut.xcol3.q14)={0*vdd} v(xdut.xcol3.qb14)={1*vdd}
.ic v(xdut.xcol4.q14)={1*vdd} v(xdut.xcol4.qb14)={0*vdd}
.ic v(xdut.xcol5.q14)={0*vdd} v(xdut.xcol5.qb14)={1*vdd}
.ic v(xdut.xcol6.q14)={1*vdd} v(xdut.xcol6.qb14)={0*vdd}
.ic v(xdut.xcol7.q14)={0*vdd} v(xdut.xcol7.qb14)={1*vdd}
.ic v(xdut.xcol8.q14)={1*vdd} v(xdut.xcol8.qb14)={0*vdd}
.ic v(xdut.xcol9.q14)={0*vdd} v(xdut.xcol9.qb14)={1*vdd}
.ic v(xdut.xcol10.q14)={1*vdd} v(xdut.xcol10.qb14)={0*vdd}
.ic v(xdut.xcol11.q14)={0*vdd} v(xdut.xcol11.qb14)={1*vdd}
.ic v(xdut.xcol12.q14)={1*vdd} v(xdut.xcol12.qb14)={0*vdd}
.ic v(xdut.xcol13.q14)={0*vdd} v(xdut.xcol13.qb14)={1*vdd}
.ic v(xdut.xcol14.q14)={1*vdd} v(xdut.xcol14.qb14)={0*vdd}
.ic v(xdut.xcol15.q14)={0*vdd} v(xdut.xcol15.qb14)={1*vdd}
.ic v(xdut.xcol0.q15)={0*vdd} v(xdut.xcol0.qb15)={1*vdd}
.ic v(xdut.xcol1.q15)={1*vdd} v(xdut.xcol1.qb15)={0*vdd}
.ic v(xdut.xcol2.q15)={0*vdd} v(xdut.xcol2.qb15)={1*vdd}
.ic v(xdut.xcol3.q15)={1*vdd} v(xdut.xcol3.qb15)={0*vdd}
.ic v(xdut.xcol4.q15)={0*vdd} v(xdut.xcol4.qb15)={1*vdd}
.ic v(xdut.xcol5.q15)={1*vdd} v(xdut.xcol5.qb15)={0*vdd}
.ic v(xdut.xcol6.q15)={0*vdd} v(xdut.xcol6.qb15)={1*vdd}
.ic v(xdut.xcol7.q15)={1*vdd} v(xdut.xcol7.qb15)={0*vdd}
.ic v(xdut.xcol8.q15)={0*vdd} v(xdut.xcol8.qb15)={1*vdd}
.ic v(xdut.xcol9.q15)={1*vdd} v(xdut.xcol9.qb15)={0*vdd}
.ic v(xdut.xcol10.q15)={0*vdd} v(xdut.xcol10.qb15)={1*vdd}
.ic v(xdut.xcol11.q15)={1*vdd} v(xdut.xcol11.qb15)={0*vdd}
.ic v(xdut.xcol12.q15)={0*vdd} v(xdut.xcol12.qb15)={1*vdd}
.ic v(xdut.xcol13.q15)={1*vdd} v(xdut.xcol13.qb15)={0*vdd}
.ic v(xdut.xcol14.q15)={0*vdd} v(xdut.xcol14.qb15)={1*vdd}
.ic v(xdut.xcol15.q15)={1*vdd} v(xdut.xcol15.qb15)={0*vdd}

.option klu method=gear trtol=4
.save v(clk) v(sleep) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) i(vvdd) v(xdut.xcol0.sense) v(xdut.xcol0.dlat_b) v(xdut.xcol15.sense) v(xdut.xcol15.dlat_b)
.tran 5n 1960n 0 5n uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata macro.txt v(clk) v(sleep) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) i(vvdd) v(xdut.xcol0.sense) v(xdut.xcol0.dlat_b) v(xdut.xcol15.sense) v(xdut.xcol15.dlat_b)
rusage all
.endc

.end
