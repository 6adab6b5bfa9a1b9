Hoiram march at 10 MHz

.include hoiram_macro.sp

* clock
Vclk clk_s 0 PULSE(0 {vdd} 99.9n 200p 200p 49.8n 100n)

* inputs with 200 ps edges
Ven en_s 0 PWL(0n {0*vdd} 149.9n {0*vdd} 150.1n {1*vdd})
Vwe we_s 0 PWL(0n {0*vdd} 149.9n {0*vdd} 150.1n {1*vdd} 249.9n {1*vdd} 250.1n {0*vdd} 349.9n {0*vdd} 350.1n {1*vdd} 449.9n {1*vdd} 450.1n {0*vdd} 549.9n {0*vdd} 550.1n {1*vdd} 649.9n {1*vdd} 650.1n {0*vdd} 749.9n {0*vdd} 750.1n {1*vdd} 849.9n {1*vdd} 850.1n {0*vdd} 949.9n {0*vdd} 950.1n {1*vdd} 1049.9n {1*vdd} 1050.1n {0*vdd} 1149.9n {0*vdd} 1150.1n {1*vdd} 1249.9n {1*vdd} 1250.1n {0*vdd} 1349.9n {0*vdd} 1350.1n {1*vdd} 1449.9n {1*vdd} 1450.1n {0*vdd} 1549.9n {0*vdd} 1550.1n {1*vdd} 1649.9n {1*vdd} 1650.1n {0*vdd} 1749.9n {0*vdd} 1750.1n {1*vdd} 1849.9n {1*vdd} 1850.1n {0*vdd} 1949.9n {0*vdd} 1950.1n {1*vdd} 2049.9n {1*vdd} 2050.1n {0*vdd} 2149.9n {0*vdd} 2150.1n {1*vdd} 2249.9n {1*vdd} 2250.1n {0*vdd} 2349.9n {0*vdd} 2350.1n {1*vdd} 2449.9n {1*vdd} 2450.1n {0*vdd} 2549.9n {0*vdd} 2550.1n {1*vdd} 2649.9n {1*vdd} 2650.1n {0*vdd} 2749.9n {0*vdd} 2750.1n {1*vdd} 2849.9n {1*vdd} 2850.1n {0*vdd} 2949.9n {0*vdd} 2950.1n {1*vdd} 3049.9n {1*vdd} 3050.1n {0*vdd} 3149.9n {0*vdd} 3150.1n {1*vdd} 3249.9n {1*vdd} 3250.1n {0*vdd} 3349.9n {0*vdd} 3350.1n {1*vdd} 3449.9n {1*vdd} 3450.1n {0*vdd} 3549.9n {0*vdd} 3550.1n {1*vdd} 3649.9n {1*vdd} 3650.1n {0*vdd} 3749.9n {0*vdd} 3750.1n {1*vdd} 3849.9n {1*vdd} 3850.1n {0*vdd} 3949.9n {0*vdd} 3950.1n {1*vdd} 4049.9n {1*vdd} 4050.1n {0*vdd} 4149.9n {0*vdd} 4150.1n {1*vdd} 4249.9n {1*vdd} 4250.1n {0*vdd} 4349.9n {0*vdd} 4350.1n {1*vdd} 4449.9n {1*vdd} 4450.1n {0*vdd} 4549.9n {0*vdd} 4550.1n {1*vdd} 4649.9n {1*vdd} 4650.1n {0*vdd} 4749.9n {0*vdd} 4750.1n {1*vdd} 4849.9n {1*vdd} 4850.1n {0*vdd} 4949.9n {0*vdd} 4950.1n {1*vdd} 5049.9n {1*vdd} 5050.1n {0*vdd} 5149.9n {0*vdd} 5150.1n {1*vdd} 5249.9n {1*vdd} 5250.1n {0*vdd} 5349.9n {0*vdd} 5350.1n {1*vdd} 5449.9n {1*vdd} 5450.1n {0*vdd} 5549.9n {0*vdd} 5550.1n {1*vdd} 5649.9n {1*vdd} 5650.1n {0*vdd} 5749.9n {0*vdd} 5750.1n {1*vdd} 5849.9n {1*vdd} 5850.1n {0*vdd} 5949.9n {0*vdd} 5950.1n {1*vdd} 6049.9n {1*vdd} 6050.1n {0*vdd} 6149.9n {0*vdd} 6150.1n {1*vdd} 6249.9n {1*vdd} 6250.1n {0*vdd} 6349.9n {0*vdd} 6350.1n {1*vdd} 6449.9n {1*vdd} 6450.1n {0*vdd} 6649.9n {0*vdd} 6650.1n {1*vdd} 6749.9n {1*vdd} 6750.1n {0*vdd} 6849.9n {0*vdd} 6850.1n {1*vdd} 6949.9n {1*vdd} 6950.1n {0*vdd} 7049.9n {0*vdd} 7050.1n {1*vdd} 7149.9n {1*vdd} 7150.1n {0*vdd} 7249.9n {0*vdd} 7250.1n {1*vdd} 7349.9n {1*vdd} 7350.1n {0*vdd} 7449.9n {0*vdd} 7450.1n {1*vdd} 7549.9n {1*vdd} 7550.1n {0*vdd} 7649.9n {0*vdd} 7650.1n {1*vdd} 7749.9n {1*vdd} 7750.1n {0*vdd} 7849.9n {0*vdd} 7850.1n {1*vdd} 7949.9n {1*vdd} 7950.1n {0*vdd} 8049.9n {0*vdd} 8050.1n {1*vdd} 8149.9n {1*vdd} 8150.1n {0*vdd} 8249.9n {0*vdd} 8250.1n {1*vdd} 8349.9n {1*vdd} 8350.1n {0*vdd} 8449.9n {0*vdd} 8450.1n {1*vdd} 8549.9n {1*vdd} 8550.1n {0*vdd} 8649.9n {0*vdd} 8650.1n {1*vdd} 8749.9n {1*vdd} 8750.1n {0*vdd} 8849.9n {0*vdd} 8850.1n {1*vdd} 8949.9n {1*vdd} 8950.1n {0*vdd} 9049.9n {0*vdd} 9050.1n {1*vdd} 9149.9n {1*vdd} 9150.1n {0*vdd} 9249.9n {0*vdd} 9250.1n {1*vdd} 9349.9n {1*vdd} 9350.1n {0*vdd} 9449.9n {0*vdd} 9450.1n {1*vdd} 9549.9n {1*vdd} 9550.1n {0*vdd} 9649.9n {0*vdd} 9650.1n {1*vdd} 9749.9n {1*vdd} 9750.1n {0*vdd} 9949.9n {0*vdd} 9950.1n {1*vdd} 10049.9n {1*vdd} 10050.1n {0*vdd})
Va0 a0_s 0 PWL(0n {0*vdd} 249.9n {0*vdd} 250.1n {1*vdd} 449.9n {1*vdd} 450.1n {0*vdd} 649.9n {0*vdd} 650.1n {1*vdd} 849.9n {1*vdd} 850.1n {0*vdd} 1049.9n {0*vdd} 1050.1n {1*vdd} 1249.9n {1*vdd} 1250.1n {0*vdd} 1449.9n {0*vdd} 1450.1n {1*vdd} 1649.9n {1*vdd} 1650.1n {0*vdd} 1849.9n {0*vdd} 1850.1n {1*vdd} 2049.9n {1*vdd} 2050.1n {0*vdd} 2249.9n {0*vdd} 2250.1n {1*vdd} 2449.9n {1*vdd} 2450.1n {0*vdd} 2649.9n {0*vdd} 2650.1n {1*vdd} 2849.9n {1*vdd} 2850.1n {0*vdd} 3049.9n {0*vdd} 3050.1n {1*vdd} 3249.9n {1*vdd} 3250.1n {0*vdd} 3449.9n {0*vdd} 3450.1n {1*vdd} 3649.9n {1*vdd} 3650.1n {0*vdd} 3849.9n {0*vdd} 3850.1n {1*vdd} 4049.9n {1*vdd} 4050.1n {0*vdd} 4249.9n {0*vdd} 4250.1n {1*vdd} 4449.9n {1*vdd} 4450.1n {0*vdd} 4649.9n {0*vdd} 4650.1n {1*vdd} 4849.9n {1*vdd} 4850.1n {0*vdd} 5049.9n {0*vdd} 5050.1n {1*vdd} 5249.9n {1*vdd} 5250.1n {0*vdd} 5449.9n {0*vdd} 5450.1n {1*vdd} 5649.9n {1*vdd} 5650.1n {0*vdd} 5849.9n {0*vdd} 5850.1n {1*vdd} 6049.9n {1*vdd} 6050.1n {0*vdd} 6249.9n {0*vdd} 6250.1n {1*vdd} 6449.9n {1*vdd} 6450.1n {0*vdd} 6549.9n {0*vdd} 6550.1n {1*vdd} 6649.9n {1*vdd} 6650.1n {0*vdd} 6749.9n {0*vdd} 6750.1n {1*vdd} 6949.9n {1*vdd} 6950.1n {0*vdd} 7149.9n {0*vdd} 7150.1n {1*vdd} 7349.9n {1*vdd} 7350.1n {0*vdd} 7549.9n {0*vdd} 7550.1n {1*vdd} 7749.9n {1*vdd} 7750.1n {0*vdd} 7949.9n {0*vdd} 7950.1n {1*vdd} 8149.9n {1*vdd} 8150.1n {0*vdd} 8349.9n {0*vdd} 8350.1n {1*vdd} 8549.9n {1*vdd} 8550.1n {0*vdd} 8749.9n {0*vdd} 8750.1n {1*vdd} 8949.9n {1*vdd} 8950.1n {0*vdd} 9149.9n {0*vdd} 9150.1n {1*vdd} 9349.9n {1*vdd} 9350.1n {0*vdd} 9549.9n {0*vdd} 9550.1n {1*vdd} 9749.9n {1*vdd} 9750.1n {0*vdd} 9849.9n {0*vdd} 9850.1n {1*vdd})
Va1 a1_s 0 PWL(0n {0*vdd} 249.9n {0*vdd} 250.1n {1*vdd} 349.9n {1*vdd} 350.1n {0*vdd} 549.9n {0*vdd} 550.1n {1*vdd} 649.9n {1*vdd} 650.1n {0*vdd} 749.9n {0*vdd} 750.1n {1*vdd} 949.9n {1*vdd} 950.1n {0*vdd} 1049.9n {0*vdd} 1050.1n {1*vdd} 1149.9n {1*vdd} 1150.1n {0*vdd} 1349.9n {0*vdd} 1350.1n {1*vdd} 1449.9n {1*vdd} 1450.1n {0*vdd} 1549.9n {0*vdd} 1550.1n {1*vdd} 1749.9n {1*vdd} 1750.1n {0*vdd} 1849.9n {0*vdd} 1850.1n {1*vdd} 1949.9n {1*vdd} 1950.1n {0*vdd} 2149.9n {0*vdd} 2150.1n {1*vdd} 2249.9n {1*vdd} 2250.1n {0*vdd} 2349.9n {0*vdd} 2350.1n {1*vdd} 2549.9n {1*vdd} 2550.1n {0*vdd} 2649.9n {0*vdd} 2650.1n {1*vdd} 2749.9n {1*vdd} 2750.1n {0*vdd} 2949.9n {0*vdd} 2950.1n {1*vdd} 3049.9n {1*vdd} 3050.1n {0*vdd} 3149.9n {0*vdd} 3150.1n {1*vdd} 3349.9n {1*vdd} 3350.1n {0*vdd} 3449.9n {0*vdd} 3450.1n {1*vdd} 3549.9n {1*vdd} 3550.1n {0*vdd} 3749.9n {0*vdd} 3750.1n {1*vdd} 3849.9n {1*vdd} 3850.1n {0*vdd} 3949.9n {0*vdd} 3950.1n {1*vdd} 4149.9n {1*vdd} 4150.1n {0*vdd} 4249.9n {0*vdd} 4250.1n {1*vdd} 4349.9n {1*vdd} 4350.1n {0*vdd} 4549.9n {0*vdd} 4550.1n {1*vdd} 4649.9n {1*vdd} 4650.1n {0*vdd} 4749.9n {0*vdd} 4750.1n {1*vdd} 4949.9n {1*vdd} 4950.1n {0*vdd} 5049.9n {0*vdd} 5050.1n {1*vdd} 5149.9n {1*vdd} 5150.1n {0*vdd} 5349.9n {0*vdd} 5350.1n {1*vdd} 5449.9n {1*vdd} 5450.1n {0*vdd} 5549.9n {0*vdd} 5550.1n {1*vdd} 5749.9n {1*vdd} 5750.1n {0*vdd} 5849.9n {0*vdd} 5850.1n {1*vdd} 5949.9n {1*vdd} 5950.1n {0*vdd} 6149.9n {0*vdd} 6150.1n {1*vdd} 6249.9n {1*vdd} 6250.1n {0*vdd} 6349.9n {0*vdd} 6350.1n {1*vdd} 6649.9n {1*vdd} 6650.1n {0*vdd} 6749.9n {0*vdd} 6750.1n {1*vdd} 6849.9n {1*vdd} 6850.1n {0*vdd} 7049.9n {0*vdd} 7050.1n {1*vdd} 7149.9n {1*vdd} 7150.1n {0*vdd} 7249.9n {0*vdd} 7250.1n {1*vdd} 7449.9n {1*vdd} 7450.1n {0*vdd} 7549.9n {0*vdd} 7550.1n {1*vdd} 7649.9n {1*vdd} 7650.1n {0*vdd} 7849.9n {0*vdd} 7850.1n {1*vdd} 7949.9n {1*vdd} 7950.1n {0*vdd} 8049.9n {0*vdd} 8050.1n {1*vdd} 8249.9n {1*vdd} 8250.1n {0*vdd} 8349.9n {0*vdd} 8350.1n {1*vdd} 8449.9n {1*vdd} 8450.1n {0*vdd} 8649.9n {0*vdd} 8650.1n {1*vdd} 8749.9n {1*vdd} 8750.1n {0*vdd} 8849.9n {0*vdd} 8850.1n {1*vdd} 9049.9n {1*vdd} 9050.1n {0*vdd} 9149.9n {0*vdd} 9150.1n {1*vdd} 9249.9n {1*vdd} 9250.1n {0*vdd} 9449.9n {0*vdd} 9450.1n {1*vdd} 9549.9n {1*vdd} 9550.1n {0*vdd} 9649.9n {0*vdd} 9650.1n {1*vdd} 9949.9n {1*vdd} 9950.1n {0*vdd})
Va2 a2_s 0 PWL(0n {0*vdd} 249.9n {0*vdd} 250.1n {1*vdd} 349.9n {1*vdd} 350.1n {0*vdd} 949.9n {0*vdd} 950.1n {1*vdd} 1049.9n {1*vdd} 1050.1n {0*vdd} 1149.9n {0*vdd} 1150.1n {1*vdd} 1749.9n {1*vdd} 1750.1n {0*vdd} 1849.9n {0*vdd} 1850.1n {1*vdd} 1949.9n {1*vdd} 1950.1n {0*vdd} 2549.9n {0*vdd} 2550.1n {1*vdd} 2649.9n {1*vdd} 2650.1n {0*vdd} 2749.9n {0*vdd} 2750.1n {1*vdd} 3349.9n {1*vdd} 3350.1n {0*vdd} 3449.9n {0*vdd} 3450.1n {1*vdd} 3549.9n {1*vdd} 3550.1n {0*vdd} 4149.9n {0*vdd} 4150.1n {1*vdd} 4249.9n {1*vdd} 4250.1n {0*vdd} 4349.9n {0*vdd} 4350.1n {1*vdd} 4949.9n {1*vdd} 4950.1n {0*vdd} 5049.9n {0*vdd} 5050.1n {1*vdd} 5149.9n {1*vdd} 5150.1n {0*vdd} 5749.9n {0*vdd} 5750.1n {1*vdd} 5849.9n {1*vdd} 5850.1n {0*vdd} 5949.9n {0*vdd} 5950.1n {1*vdd} 6649.9n {1*vdd} 6650.1n {0*vdd} 6749.9n {0*vdd} 6750.1n {1*vdd} 6849.9n {1*vdd} 6850.1n {0*vdd} 7449.9n {0*vdd} 7450.1n {1*vdd} 7549.9n {1*vdd} 7550.1n {0*vdd} 7649.9n {0*vdd} 7650.1n {1*vdd} 8249.9n {1*vdd} 8250.1n {0*vdd} 8349.9n {0*vdd} 8350.1n {1*vdd} 8449.9n {1*vdd} 8450.1n {0*vdd} 9049.9n {0*vdd} 9050.1n {1*vdd} 9149.9n {1*vdd} 9150.1n {0*vdd} 9249.9n {0*vdd} 9250.1n {1*vdd})
Va3 a3_s 0 PWL(0n {0*vdd} 249.9n {0*vdd} 250.1n {1*vdd} 349.9n {1*vdd} 350.1n {0*vdd} 1749.9n {0*vdd} 1750.1n {1*vdd} 1849.9n {1*vdd} 1850.1n {0*vdd} 1949.9n {0*vdd} 1950.1n {1*vdd} 3349.9n {1*vdd} 3350.1n {0*vdd} 3449.9n {0*vdd} 3450.1n {1*vdd} 3549.9n {1*vdd} 3550.1n {0*vdd} 4949.9n {0*vdd} 4950.1n {1*vdd} 5049.9n {1*vdd} 5050.1n {0*vdd} 5149.9n {0*vdd} 5150.1n {1*vdd} 6649.9n {1*vdd} 6650.1n {0*vdd} 6749.9n {0*vdd} 6750.1n {1*vdd} 6849.9n {1*vdd} 6850.1n {0*vdd} 8249.9n {0*vdd} 8250.1n {1*vdd} 8349.9n {1*vdd} 8350.1n {0*vdd} 8449.9n {0*vdd} 8450.1n {1*vdd} 9949.9n {1*vdd} 9950.1n {0*vdd})
Vbe0 be0_s 0 PWL(0n {1*vdd})
Vbe1 be1_s 0 PWL(0n {1*vdd} 9949.9n {1*vdd} 9950.1n {0*vdd} 10049.9n {0*vdd} 10050.1n {1*vdd})
Vdin0 din0_s 0 PWL(0n {0*vdd} 149.9n {0*vdd} 150.1n {1*vdd} 249.9n {1*vdd} 250.1n {0*vdd} 549.9n {0*vdd} 550.1n {1*vdd} 649.9n {1*vdd} 650.1n {0*vdd} 949.9n {0*vdd} 950.1n {1*vdd} 1049.9n {1*vdd} 1050.1n {0*vdd} 1349.9n {0*vdd} 1350.1n {1*vdd} 1449.9n {1*vdd} 1450.1n {0*vdd} 1749.9n {0*vdd} 1750.1n {1*vdd} 1849.9n {1*vdd} 1850.1n {0*vdd} 2149.9n {0*vdd} 2150.1n {1*vdd} 2249.9n {1*vdd} 2250.1n {0*vdd} 2549.9n {0*vdd} 2550.1n {1*vdd} 2649.9n {1*vdd} 2650.1n {0*vdd} 2949.9n {0*vdd} 2950.1n {1*vdd} 3049.9n {1*vdd} 3050.1n {0*vdd} 3549.9n {0*vdd} 3550.1n {1*vdd} 3649.9n {1*vdd} 3650.1n {0*vdd} 3949.9n {0*vdd} 3950.1n {1*vdd} 4049.9n {1*vdd} 4050.1n {0*vdd} 4349.9n {0*vdd} 4350.1n {1*vdd} 4449.9n {1*vdd} 4450.1n {0*vdd} 4749.9n {0*vdd} 4750.1n {1*vdd} 4849.9n {1*vdd} 4850.1n {0*vdd} 5149.9n {0*vdd} 5150.1n {1*vdd} 5249.9n {1*vdd} 5250.1n {0*vdd} 5549.9n {0*vdd} 5550.1n {1*vdd} 5649.9n {1*vdd} 5650.1n {0*vdd} 5949.9n {0*vdd} 5950.1n {1*vdd} 6049.9n {1*vdd} 6050.1n {0*vdd} 6349.9n {0*vdd} 6350.1n {1*vdd} 6449.9n {1*vdd} 6450.1n {0*vdd} 6849.9n {0*vdd} 6850.1n {1*vdd} 6949.9n {1*vdd} 6950.1n {0*vdd} 7249.9n {0*vdd} 7250.1n {1*vdd} 7349.9n {1*vdd} 7350.1n {0*vdd} 7649.9n {0*vdd} 7650.1n {1*vdd} 7749.9n {1*vdd} 7750.1n {0*vdd} 8049.9n {0*vdd} 8050.1n {1*vdd} 8149.9n {1*vdd} 8150.1n {0*vdd} 8449.9n {0*vdd} 8450.1n {1*vdd} 8549.9n {1*vdd} 8550.1n {0*vdd} 8849.9n {0*vdd} 8850.1n {1*vdd} 8949.9n {1*vdd} 8950.1n {0*vdd} 9249.9n {0*vdd} 9250.1n {1*vdd} 9349.9n {1*vdd} 9350.1n {0*vdd} 9649.9n {0*vdd} 9650.1n {1*vdd} 9749.9n {1*vdd} 9750.1n {0*vdd})
Vdin1 din1_s 0 PWL(0n {0*vdd} 349.9n {0*vdd} 350.1n {1*vdd} 449.9n {1*vdd} 450.1n {0*vdd} 749.9n {0*vdd} 750.1n {1*vdd} 849.9n {1*vdd} 850.1n {0*vdd} 1149.9n {0*vdd} 1150.1n {1*vdd} 1249.9n {1*vdd} 1250.1n {0*vdd} 1549.9n {0*vdd} 1550.1n {1*vdd} 1649.9n {1*vdd} 1650.1n {0*vdd} 1949.9n {0*vdd} 1950.1n {1*vdd} 2049.9n {1*vdd} 2050.1n {0*vdd} 2349.9n {0*vdd} 2350.1n {1*vdd} 2449.9n {1*vdd} 2450.1n {0*vdd} 2749.9n {0*vdd} 2750.1n {1*vdd} 2849.9n {1*vdd} 2850.1n {0*vdd} 3149.9n {0*vdd} 3150.1n {1*vdd} 3249.9n {1*vdd} 3250.1n {0*vdd} 3349.9n {0*vdd} 3350.1n {1*vdd} 3449.9n {1*vdd} 3450.1n {0*vdd} 3749.9n {0*vdd} 3750.1n {1*vdd} 3849.9n {1*vdd} 3850.1n {0*vdd} 4149.9n {0*vdd} 4150.1n {1*vdd} 4249.9n {1*vdd} 4250.1n {0*vdd} 4549.9n {0*vdd} 4550.1n {1*vdd} 4649.9n {1*vdd} 4650.1n {0*vdd} 4949.9n {0*vdd} 4950.1n {1*vdd} 5049.9n {1*vdd} 5050.1n {0*vdd} 5349.9n {0*vdd} 5350.1n {1*vdd} 5449.9n {1*vdd} 5450.1n {0*vdd} 5749.9n {0*vdd} 5750.1n {1*vdd} 5849.9n {1*vdd} 5850.1n {0*vdd} 6149.9n {0*vdd} 6150.1n {1*vdd} 6249.9n {1*vdd} 6250.1n {0*vdd} 7049.9n {0*vdd} 7050.1n {1*vdd} 7149.9n {1*vdd} 7150.1n {0*vdd} 7249.9n {0*vdd} 7250.1n {1*vdd} 7349.9n {1*vdd} 7350.1n {0*vdd} 7849.9n {0*vdd} 7850.1n {1*vdd} 7949.9n {1*vdd} 7950.1n {0*vdd} 8049.9n {0*vdd} 8050.1n {1*vdd} 8149.9n {1*vdd} 8150.1n {0*vdd} 8649.9n {0*vdd} 8650.1n {1*vdd} 8749.9n {1*vdd} 8750.1n {0*vdd} 8849.9n {0*vdd} 8850.1n {1*vdd} 8949.9n {1*vdd} 8950.1n {0*vdd} 9449.9n {0*vdd} 9450.1n {1*vdd} 9549.9n {1*vdd} 9550.1n {0*vdd} 9649.9n {0*vdd} 9650.1n {1*vdd} 9749.9n {1*vdd} 9750.1n {0*vdd})
Vdin2 din2_s 0 PWL(0n {0*vdd} 149.9n {0*vdd} 150.1n {1*vdd} 249.9n {1*vdd} 250.1n {0*vdd} 549.9n {0*vdd} 550.1n {1*vdd} 649.9n {1*vdd} 650.1n {0*vdd} 949.9n {0*vdd} 950.1n {1*vdd} 1049.9n {1*vdd} 1050.1n {0*vdd} 1349.9n {0*vdd} 1350.1n {1*vdd} 1449.9n {1*vdd} 1450.1n {0*vdd} 1749.9n {0*vdd} 1750.1n {1*vdd} 1849.9n {1*vdd} 1850.1n {0*vdd} 2149.9n {0*vdd} 2150.1n {1*vdd} 2249.9n {1*vdd} 2250.1n {0*vdd} 2549.9n {0*vdd} 2550.1n {1*vdd} 2649.9n {1*vdd} 2650.1n {0*vdd} 2949.9n {0*vdd} 2950.1n {1*vdd} 3049.9n {1*vdd} 3050.1n {0*vdd} 3549.9n {0*vdd} 3550.1n {1*vdd} 3649.9n {1*vdd} 3650.1n {0*vdd} 3949.9n {0*vdd} 3950.1n {1*vdd} 4049.9n {1*vdd} 4050.1n {0*vdd} 4349.9n {0*vdd} 4350.1n {1*vdd} 4449.9n {1*vdd} 4450.1n {0*vdd} 4749.9n {0*vdd} 4750.1n {1*vdd} 4849.9n {1*vdd} 4850.1n {0*vdd} 5149.9n {0*vdd} 5150.1n {1*vdd} 5249.9n {1*vdd} 5250.1n {0*vdd} 5549.9n {0*vdd} 5550.1n {1*vdd} 5649.9n {1*vdd} 5650.1n {0*vdd} 5949.9n {0*vdd} 5950.1n {1*vdd} 6049.9n {1*vdd} 6050.1n {0*vdd} 6349.9n {0*vdd} 6350.1n {1*vdd} 6449.9n {1*vdd} 6450.1n {0*vdd} 7449.9n {0*vdd} 7450.1n {1*vdd} 7549.9n {1*vdd} 7550.1n {0*vdd} 7649.9n {0*vdd} 7650.1n {1*vdd} 7749.9n {1*vdd} 7750.1n {0*vdd} 7849.9n {0*vdd} 7850.1n {1*vdd} 7949.9n {1*vdd} 7950.1n {0*vdd} 8049.9n {0*vdd} 8050.1n {1*vdd} 8149.9n {1*vdd} 8150.1n {0*vdd} 9049.9n {0*vdd} 9050.1n {1*vdd} 9149.9n {1*vdd} 9150.1n {0*vdd} 9249.9n {0*vdd} 9250.1n {1*vdd} 9349.9n {1*vdd} 9350.1n {0*vdd} 9449.9n {0*vdd} 9450.1n {1*vdd} 9549.9n {1*vdd} 9550.1n {0*vdd} 9649.9n {0*vdd} 9650.1n {1*vdd} 9749.9n {1*vdd} 9750.1n {0*vdd})
Vdin3 din3_s 0 PWL(0n {0*vdd} 349.9n {0*vdd} 350.1n {1*vdd} 449.9n {1*vdd} 450.1n {0*vdd} 749.9n {0*vdd} 750.1n {1*vdd} 849.9n {1*vdd} 850.1n {0*vdd} 1149.9n {0*vdd} 1150.1n {1*vdd} 1249.9n {1*vdd} 1250.1n {0*vdd} 1549.9n {0*vdd} 1550.1n {1*vdd} 1649.9n {1*vdd} 1650.1n {0*vdd} 1949.9n {0*vdd} 1950.1n {1*vdd} 2049.9n {1*vdd} 2050.1n {0*vdd} 2349.9n {0*vdd} 2350.1n {1*vdd} 2449.9n {1*vdd} 2450.1n {0*vdd} 2749.9n {0*vdd} 2750.1n {1*vdd} 2849.9n {1*vdd} 2850.1n {0*vdd} 3149.9n {0*vdd} 3150.1n {1*vdd} 3249.9n {1*vdd} 3250.1n {0*vdd} 3349.9n {0*vdd} 3350.1n {1*vdd} 3449.9n {1*vdd} 3450.1n {0*vdd} 3749.9n {0*vdd} 3750.1n {1*vdd} 3849.9n {1*vdd} 3850.1n {0*vdd} 4149.9n {0*vdd} 4150.1n {1*vdd} 4249.9n {1*vdd} 4250.1n {0*vdd} 4549.9n {0*vdd} 4550.1n {1*vdd} 4649.9n {1*vdd} 4650.1n {0*vdd} 4949.9n {0*vdd} 4950.1n {1*vdd} 5049.9n {1*vdd} 5050.1n {0*vdd} 5349.9n {0*vdd} 5350.1n {1*vdd} 5449.9n {1*vdd} 5450.1n {0*vdd} 5749.9n {0*vdd} 5750.1n {1*vdd} 5849.9n {1*vdd} 5850.1n {0*vdd} 6149.9n {0*vdd} 6150.1n {1*vdd} 6249.9n {1*vdd} 6250.1n {0*vdd} 8249.9n {0*vdd} 8250.1n {1*vdd} 8349.9n {1*vdd} 8350.1n {0*vdd} 8449.9n {0*vdd} 8450.1n {1*vdd} 8549.9n {1*vdd} 8550.1n {0*vdd} 8649.9n {0*vdd} 8650.1n {1*vdd} 8749.9n {1*vdd} 8750.1n {0*vdd} 8849.9n {0*vdd} 8850.1n {1*vdd} 8949.9n {1*vdd} 8950.1n {0*vdd} 9049.9n {0*vdd} 9050.1n {1*vdd} 9149.9n {1*vdd} 9150.1n {0*vdd} 9249.9n {0*vdd} 9250.1n {1*vdd} 9349.9n {1*vdd} 9350.1n {0*vdd} 9449.9n {0*vdd} 9450.1n {1*vdd} 9549.9n {1*vdd} 9550.1n {0*vdd} 9649.9n {0*vdd} 9650.1n {1*vdd} 9749.9n {1*vdd} 9750.1n {0*vdd})
Vdin4 din4_s 0 PWL(0n {0*vdd} 149.9n {0*vdd} 150.1n {1*vdd} 249.9n {1*vdd} 250.1n {0*vdd} 549.9n {0*vdd} 550.1n {1*vdd} 649.9n {1*vdd} 650.1n {0*vdd} 949.9n {0*vdd} 950.1n {1*vdd} 1049.9n {1*vdd} 1050.1n {0*vdd} 1349.9n {0*vdd} 1350.1n {1*vdd} 1449.9n {1*vdd} 1450.1n {0*vdd} 1749.9n {0*vdd} 1750.1n {1*vdd} 1849.9n {1*vdd} 1850.1n {0*vdd} 2149.9n {0*vdd} 2150.1n {1*vdd} 2249.9n {1*vdd} 2250.1n {0*vdd} 2549.9n {0*vdd} 2550.1n {1*vdd} 2649.9n {1*vdd} 2650.1n {0*vdd} 2949.9n {0*vdd} 2950.1n {1*vdd} 3049.9n {1*vdd} 3050.1n {0*vdd} 3549.9n {0*vdd} 3550.1n {1*vdd} 3649.9n {1*vdd} 3650.1n {0*vdd} 3949.9n {0*vdd} 3950.1n {1*vdd} 4049.9n {1*vdd} 4050.1n {0*vdd} 4349.9n {0*vdd} 4350.1n {1*vdd} 4449.9n {1*vdd} 4450.1n {0*vdd} 4749.9n {0*vdd} 4750.1n {1*vdd} 4849.9n {1*vdd} 4850.1n {0*vdd} 5149.9n {0*vdd} 5150.1n {1*vdd} 5249.9n {1*vdd} 5250.1n {0*vdd} 5549.9n {0*vdd} 5550.1n {1*vdd} 5649.9n {1*vdd} 5650.1n {0*vdd} 5949.9n {0*vdd} 5950.1n {1*vdd} 6049.9n {1*vdd} 6050.1n {0*vdd} 6349.9n {0*vdd} 6350.1n {1*vdd} 6449.9n {1*vdd} 6450.1n {0*vdd} 6849.9n {0*vdd} 6850.1n {1*vdd} 6949.9n {1*vdd} 6950.1n {0*vdd} 7249.9n {0*vdd} 7250.1n {1*vdd} 7349.9n {1*vdd} 7350.1n {0*vdd} 7649.9n {0*vdd} 7650.1n {1*vdd} 7749.9n {1*vdd} 7750.1n {0*vdd} 8049.9n {0*vdd} 8050.1n {1*vdd} 8149.9n {1*vdd} 8150.1n {0*vdd} 8449.9n {0*vdd} 8450.1n {1*vdd} 8549.9n {1*vdd} 8550.1n {0*vdd} 8849.9n {0*vdd} 8850.1n {1*vdd} 8949.9n {1*vdd} 8950.1n {0*vdd} 9249.9n {0*vdd} 9250.1n {1*vdd} 9349.9n {1*vdd} 9350.1n {0*vdd} 9649.9n {0*vdd} 9650.1n {1*vdd} 9749.9n {1*vdd} 9750.1n {0*vdd})
Vdin5 din5_s 0 PWL(0n {0*vdd} 349.9n {0*vdd} 350.1n {1*vdd} 449.9n {1*vdd} 450.1n {0*vdd} 749.9n {0*vdd} 750.1n {1*vdd} 849.9n {1*vdd} 850.1n {0*vdd} 1149.9n {0*vdd} 1150.1n {1*vdd} 1249.9n {1*vdd} 1250.1n {0*vdd} 1549.9n {0*vdd} 1550.1n {1*vdd} 1649.9n {1*vdd} 1650.1n {0*vdd} 1949.9n {0*vdd} 1950.1n {1*vdd} 2049.9n {1*vdd} 2050.1n {0*vdd} 2349.9n {0*vdd} 2350.1n {1*vdd} 2449.9n {1*vdd} 2450.1n {0*vdd} 2749.9n {0*vdd} 2750.1n {1*vdd} 2849.9n {1*vdd} 2850.1n {0*vdd} 3149.9n {0*vdd} 3150.1n {1*vdd} 3249.9n {1*vdd} 3250.1n {0*vdd} 3349.9n {0*vdd} 3350.1n {1*vdd} 3449.9n {1*vdd} 3450.1n {0*vdd} 3749.9n {0*vdd} 3750.1n {1*vdd} 3849.9n {1*vdd} 3850.1n {0*vdd} 4149.9n {0*vdd} 4150.1n {1*vdd} 4249.9n {1*vdd} 4250.1n {0*vdd} 4549.9n {0*vdd} 4550.1n {1*vdd} 4649.9n {1*vdd} 4650.1n {0*vdd} 4949.9n {0*vdd} 4950.1n {1*vdd} 5049.9n {1*vdd} 5050.1n {0*vdd} 5349.9n {0*vdd} 5350.1n {1*vdd} 5449.9n {1*vdd} 5450.1n {0*vdd} 5749.9n {0*vdd} 5750.1n {1*vdd} 5849.9n {1*vdd} 5850.1n {0*vdd} 6149.9n {0*vdd} 6150.1n {1*vdd} 6249.9n {1*vdd} 6250.1n {0*vdd} 7049.9n {0*vdd} 7050.1n {1*vdd} 7149.9n {1*vdd} 7150.1n {0*vdd} 7249.9n {0*vdd} 7250.1n {1*vdd} 7349.9n {1*vdd} 7350.1n {0*vdd} 7849.9n {0*vdd} 7850.1n {1*vdd} 7949.9n {1*vdd} 7950.1n {0*vdd} 8049.9n {0*vdd} 8050.1n {1*vdd} 8149.9n {1*vdd} 8150.1n {0*vdd} 8649.9n {0*vdd} 8650.1n {1*vdd} 8749.9n {1*vdd} 8750.1n {0*vdd} 8849.9n {0*vdd} 8850.1n {1*vdd} 8949.9n {1*vdd} 8950.1n {0*vdd} 9449.9n {0*vdd} 9450.1n {1*vdd} 9549.9n {1*vdd} 9550.1n {0*vdd} 9649.9n {0*vdd} 9650.1n {1*vdd} 9749.9n {1*vdd} 9750.1n {0*vdd})
Vdin6 din6_s 0 PWL(0n {0*vdd} 149.9n {0*vdd} 150.1n {1*vdd} 249.9n {1*vdd} 250.1n {0*vdd} 549.9n {0*vdd} 550.1n {1*vdd} 649.9n {1*vdd} 650.1n {0*vdd} 949.9n {0*vdd} 950.1n {1*vdd} 1049.9n {1*vdd} 1050.1n {0*vdd} 1349.9n {0*vdd} 1350.1n {1*vdd} 1449.9n {1*vdd} 1450.1n {0*vdd} 1749.9n {0*vdd} 1750.1n {1*vdd} 1849.9n {1*vdd} 1850.1n {0*vdd} 2149.9n {0*vdd} 2150.1n {1*vdd} 2249.9n {1*vdd} 2250.1n {0*vdd} 2549.9n {0*vdd} 2550.1n {1*vdd} 2649.9n {1*vdd} 2650.1n {0*vdd} 2949.9n {0*vdd} 2950.1n {1*vdd} 3049.9n {1*vdd} 3050.1n {0*vdd} 3549.9n {0*vdd} 3550.1n {1*vdd} 3649.9n {1*vdd} 3650.1n {0*vdd} 3949.9n {0*vdd} 3950.1n {1*vdd} 4049.9n {1*vdd} 4050.1n {0*vdd} 4349.9n {0*vdd} 4350.1n {1*vdd} 4449.9n {1*vdd} 4450.1n {0*vdd} 4749.9n {0*vdd} 4750.1n {1*vdd} 4849.9n {1*vdd} 4850.1n {0*vdd} 5149.9n {0*vdd} 5150.1n {1*vdd} 5249.9n {1*vdd} 5250.1n {0*vdd} 5549.9n {0*vdd} 5550.1n {1*vdd} 5649.9n {1*vdd} 5650.1n {0*vdd} 5949.9n {0*vdd} 5950.1n {1*vdd} 6049.9n {1*vdd} 6050.1n {0*vdd} 6349.9n {0*vdd} 6350.1n {1*vdd} 6449.9n {1*vdd} 6450.1n {0*vdd} 7449.9n {0*vdd} 7450.1n {1*vdd} 7549.9n {1*vdd} 7550.1n {0*vdd} 7649.9n {0*vdd} 7650.1n {1*vdd} 7749.9n {1*vdd} 7750.1n {0*vdd} 7849.9n {0*vdd} 7850.1n {1*vdd} 7949.9n {1*vdd} 7950.1n {0*vdd} 8049.9n {0*vdd} 8050.1n {1*vdd} 8149.9n {1*vdd} 8150.1n {0*vdd} 9049.9n {0*vdd} 9050.1n {1*vdd} 9149.9n {1*vdd} 9150.1n {0*vdd} 9249.9n {0*vdd} 9250.1n {1*vdd} 9349.9n {1*vdd} 9350.1n {0*vdd} 9449.9n {0*vdd} 9450.1n {1*vdd} 9549.9n {1*vdd} 9550.1n {0*vdd} 9649.9n {0*vdd} 9650.1n {1*vdd} 9749.9n {1*vdd} 9750.1n {0*vdd})
Vdin7 din7_s 0 PWL(0n {0*vdd} 349.9n {0*vdd} 350.1n {1*vdd} 449.9n {1*vdd} 450.1n {0*vdd} 749.9n {0*vdd} 750.1n {1*vdd} 849.9n {1*vdd} 850.1n {0*vdd} 1149.9n {0*vdd} 1150.1n {1*vdd} 1249.9n {1*vdd} 1250.1n {0*vdd} 1549.9n {0*vdd} 1550.1n {1*vdd} 1649.9n {1*vdd} 1650.1n {0*vdd} 1949.9n {0*vdd} 1950.1n {1*vdd} 2049.9n {1*vdd} 2050.1n {0*vdd} 2349.9n {0*vdd} 2350.1n {1*vdd} 2449.9n {1*vdd} 2450.1n {0*vdd} 2749.9n {0*vdd} 2750.1n {1*vdd} 2849.9n {1*vdd} 2850.1n {0*vdd} 3149.9n {0*vdd} 3150.1n {1*vdd} 3249.9n {1*vdd} 3250.1n {0*vdd} 3349.9n {0*vdd} 3350.1n {1*vdd} 3449.9n {1*vdd} 3450.1n {0*vdd} 3749.9n {0*vdd} 3750.1n {1*vdd} 3849.9n {1*vdd} 3850.1n {0*vdd} 4149.9n {0*vdd} 4150.1n {1*vdd} 4249.9n {1*vdd} 4250.1n {0*vdd} 4549.9n {0*vdd} 4550.1n {1*vdd} 4649.9n {1*vdd} 4650.1n {0*vdd} 4949.9n {0*vdd} 4950.1n {1*vdd} 5049.9n {1*vdd} 5050.1n {0*vdd} 5349.9n {0*vdd} 5350.1n {1*vdd} 5449.9n {1*vdd} 5450.1n {0*vdd} 5749.9n {0*vdd} 5750.1n {1*vdd} 5849.9n {1*vdd} 5850.1n {0*vdd} 6149.9n {0*vdd} 6150.1n {1*vdd} 6249.9n {1*vdd} 6250.1n {0*vdd} 8249.9n {0*vdd} 8250.1n {1*vdd} 8349.9n {1*vdd} 8350.1n {0*vdd} 8449.9n {0*vdd} 8450.1n {1*vdd} 8549.9n {1*vdd} 8550.1n {0*vdd} 8649.9n {0*vdd} 8650.1n {1*vdd} 8749.9n {1*vdd} 8750.1n {0*vdd} 8849.9n {0*vdd} 8850.1n {1*vdd} 8949.9n {1*vdd} 8950.1n {0*vdd} 9049.9n {0*vdd} 9050.1n {1*vdd} 9149.9n {1*vdd} 9150.1n {0*vdd} 9249.9n {0*vdd} 9250.1n {1*vdd} 9349.9n {1*vdd} 9350.1n {0*vdd} 9449.9n {0*vdd} 9450.1n {1*vdd} 9549.9n {1*vdd} 9550.1n {0*vdd} 9649.9n {0*vdd} 9650.1n {1*vdd} 9749.9n {1*vdd} 9750.1n {0*vdd})
Vdin8 din8_s 0 PWL(0n {0*vdd} 149.9n {0*vdd} 150.1n {1*vdd} 249.9n {1*vdd} 250.1n {0*vdd} 549.9n {0*vdd} 550.1n {1*vdd} 649.9n {1*vdd} 650.1n {0*vdd} 949.9n {0*vdd} 950.1n {1*vdd} 1049.9n {1*vdd} 1050.1n {0*vdd} 1349.9n {0*vdd} 1350.1n {1*vdd} 1449.9n {1*vdd} 1450.1n {0*vdd} 1749.9n {0*vdd} 1750.1n {1*vdd} 1849.9n {1*vdd} 1850.1n {0*vdd} 2149.9n {0*vdd} 2150.1n {1*vdd} 2249.9n {1*vdd} 2250.1n {0*vdd} 2549.9n {0*vdd} 2550.1n {1*vdd} 2649.9n {1*vdd} 2650.1n {0*vdd} 2949.9n {0*vdd} 2950.1n {1*vdd} 3049.9n {1*vdd} 3050.1n {0*vdd} 3549.9n {0*vdd} 3550.1n {1*vdd} 3649.9n {1*vdd} 3650.1n {0*vdd} 3949.9n {0*vdd} 3950.1n {1*vdd} 4049.9n {1*vdd} 4050.1n {0*vdd} 4349.9n {0*vdd} 4350.1n {1*vdd} 4449.9n {1*vdd} 4450.1n {0*vdd} 4749.9n {0*vdd} 4750.1n {1*vdd} 4849.9n {1*vdd} 4850.1n {0*vdd} 5149.9n {0*vdd} 5150.1n {1*vdd} 5249.9n {1*vdd} 5250.1n {0*vdd} 5549.9n {0*vdd} 5550.1n {1*vdd} 5649.9n {1*vdd} 5650.1n {0*vdd} 5949.9n {0*vdd} 5950.1n {1*vdd} 6049.9n {1*vdd} 6050.1n {0*vdd} 6349.9n {0*vdd} 6350.1n {1*vdd} 6449.9n {1*vdd} 6450.1n {0*vdd} 6849.9n {0*vdd} 6850.1n {1*vdd} 6949.9n {1*vdd} 6950.1n {0*vdd} 7249.9n {0*vdd} 7250.1n {1*vdd} 7349.9n {1*vdd} 7350.1n {0*vdd} 7649.9n {0*vdd} 7650.1n {1*vdd} 7749.9n {1*vdd} 7750.1n {0*vdd} 8049.9n {0*vdd} 8050.1n {1*vdd} 8149.9n {1*vdd} 8150.1n {0*vdd} 8449.9n {0*vdd} 8450.1n {1*vdd} 8549.9n {1*vdd} 8550.1n {0*vdd} 8849.9n {0*vdd} 8850.1n {1*vdd} 8949.9n {1*vdd} 8950.1n {0*vdd} 9249.9n {0*vdd} 9250.1n {1*vdd} 9349.9n {1*vdd} 9350.1n {0*vdd} 9649.9n {0*vdd} 9650.1n {1*vdd} 9749.9n {1*vdd} 9750.1n {0*vdd})
Vdin9 din9_s 0 PWL(0n {0*vdd} 349.9n {0*vdd} 350.1n {1*vdd} 449.9n {1*vdd} 450.1n {0*vdd} 749.9n {0*vdd} 750.1n {1*vdd} 849.9n {1*vdd} 850.1n {0*vdd} 1149.9n {0*vdd} 1150.1n {1*vdd} 1249.9n {1*vdd} 1250.1n {0*vdd} 1549.9n {0*vdd} 1550.1n {1*vdd} 1649.9n {1*vdd} 1650.1n {0*vdd} 1949.9n {0*vdd} 1950.1n {1*vdd} 2049.9n {1*vdd} 2050.1n {0*vdd} 2349.9n {0*vdd} 2350.1n {1*vdd} 2449.9n {1*vdd} 2450.1n {0*vdd} 2749.9n {0*vdd} 2750.1n {1*vdd} 2849.9n {1*vdd} 2850.1n {0*vdd} 3149.9n {0*vdd} 3150.1n {1*vdd} 3249.9n {1*vdd} 3250.1n {0*vdd} 3349.9n {0*vdd} 3350.1n {1*vdd} 3449.9n {1*vdd} 3450.1n {0*vdd} 3749.9n {0*vdd} 3750.1n {1*vdd} 3849.9n {1*vdd} 3850.1n {0*vdd} 4149.9n {0*vdd} 4150.1n {1*vdd} 4249.9n {1*vdd} 4250.1n {0*vdd} 4549.9n {0*vdd} 4550.1n {1*vdd} 4649.9n {1*vdd} 4650.1n {0*vdd} 4949.9n {0*vdd} 4950.1n {1*vdd} 5049.9n {1*vdd} 5050.1n {0*vdd} 5349.9n {0*vdd} 5350.1n {1*vdd} 5449.9n {1*vdd} 5450.1n {0*vdd} 5749.9n {0*vdd} 5750.1n {1*vdd} 5849.9n {1*vdd} 5850.1n {0*vdd} 6149.9n {0*vdd} 6150.1n {1*vdd} 6249.9n {1*vdd} 6250.1n {0*vdd} 7049.9n {0*vdd} 7050.1n {1*vdd} 7149.9n {1*vdd} 7150.1n {0*vdd} 7249.9n {0*vdd} 7250.1n {1*vdd} 7349.9n {1*vdd} 7350.1n {0*vdd} 7849.9n {0*vdd} 7850.1n {1*vdd} 7949.9n {1*vdd} 7950.1n {0*vdd} 8049.9n {0*vdd} 8050.1n {1*vdd} 8149.9n {1*vdd} 8150.1n {0*vdd} 8649.9n {0*vdd} 8650.1n {1*vdd} 8749.9n {1*vdd} 8750.1n {0*vdd} 8849.9n {0*vdd} 8850.1n {1*vdd} 8949.9n {1*vdd} 8950.1n {0*vdd} 9449.9n {0*vdd} 9450.1n {1*vdd} 9549.9n {1*vdd} 9550.1n {0*vdd} 9649.9n {0*vdd} 9650.1n {1*vdd} 9749.9n {1*vdd} 9750.1n {0*vdd})
Vdin10 din10_s 0 PWL(0n {0*vdd} 149.9n {0*vdd} 150.1n {1*vdd} 249.9n {1*vdd} 250.1n {0*vdd} 549.9n {0*vdd} 550.1n {1*vdd} 649.9n {1*vdd} 650.1n {0*vdd} 949.9n {0*vdd} 950.1n {1*vdd} 1049.9n {1*vdd} 1050.1n {0*vdd} 1349.9n {0*vdd} 1350.1n {1*vdd} 1449.9n {1*vdd} 1450.1n {0*vdd} 1749.9n {0*vdd} 1750.1n {1*vdd} 1849.9n {1*vdd} 1850.1n {0*vdd} 2149.9n {0*vdd} 2150.1n {1*vdd} 2249.9n {1*vdd} 2250.1n {0*vdd} 2549.9n {0*vdd} 2550.1n {1*vdd} 2649.9n {1*vdd} 2650.1n {0*vdd} 2949.9n {0*vdd} 2950.1n {1*vdd} 3049.9n {1*vdd} 3050.1n {0*vdd} 3549.9n {0*vdd} 3550.1n {1*vdd} 3649.9n {1*vdd} 3650.1n {0*vdd} 3949.9n {0*vdd} 3950.1n {1*vdd} 4049.9n {1*vdd} 4050.1n {0*vdd} 4349.9n {0*vdd} 4350.1n {1*vdd} 4449.9n {1*vdd} 4450.1n {0*vdd} 4749.9n {0*vdd} 4750.1n {1*vdd} 4849.9n {1*vdd} 4850.1n {0*vdd} 5149.9n {0*vdd} 5150.1n {1*vdd} 5249.9n {1*vdd} 5250.1n {0*vdd} 5549.9n {0*vdd} 5550.1n {1*vdd} 5649.9n {1*vdd} 5650.1n {0*vdd} 5949.9n {0*vdd} 5950.1n {1*vdd} 6049.9n {1*vdd} 6050.1n {0*vdd} 6349.9n {0*vdd} 6350.1n {1*vdd} 6449.9n {1*vdd} 6450.1n {0*vdd} 7449.9n {0*vdd} 7450.1n {1*vdd} 7549.9n {1*vdd} 7550.1n {0*vdd} 7649.9n {0*vdd} 7650.1n {1*vdd} 7749.9n {1*vdd} 7750.1n {0*vdd} 7849.9n {0*vdd} 7850.1n {1*vdd} 7949.9n {1*vdd} 7950.1n {0*vdd} 8049.9n {0*vdd} 8050.1n {1*vdd} 8149.9n {1*vdd} 8150.1n {0*vdd} 9049.9n {0*vdd} 9050.1n {1*vdd} 9149.9n {1*vdd} 9150.1n {0*vdd} 9249.9n {0*vdd} 9250.1n {1*vdd} 9349.9n {1*vdd} 9350.1n {0*vdd} 9449.9n {0*vdd} 9450.1n {1*vdd} 9549.9n {1*vdd} 9550.1n {0*vdd} 9649.9n {0*vdd} 9650.1n {1*vdd} 9749.9n {1*vdd} 9750.1n {0*vdd})
Vdin11 din11_s 0 PWL(0n {0*vdd} 349.9n {0*vdd} 350.1n {1*vdd} 449.9n {1*vdd} 450.1n {0*vdd} 749.9n {0*vdd} 750.1n {1*vdd} 849.9n {1*vdd} 850.1n {0*vdd} 1149.9n {0*vdd} 1150.1n {1*vdd} 1249.9n {1*vdd} 1250.1n {0*vdd} 1549.9n {0*vdd} 1550.1n {1*vdd} 1649.9n {1*vdd} 1650.1n {0*vdd} 1949.9n {0*vdd} 1950.1n {1*vdd} 2049.9n {1*vdd} 2050.1n {0*vdd} 2349.9n {0*vdd} 2350.1n {1*vdd} 2449.9n {1*vdd} 2450.1n {0*vdd} 2749.9n {0*vdd} 2750.1n {1*vdd} 2849.9n {1*vdd} 2850.1n {0*vdd} 3149.9n {0*vdd} 3150.1n {1*vdd} 3249.9n {1*vdd} 3250.1n {0*vdd} 3349.9n {0*vdd} 3350.1n {1*vdd} 3449.9n {1*vdd} 3450.1n {0*vdd} 3749.9n {0*vdd} 3750.1n {1*vdd} 3849.9n {1*vdd} 3850.1n {0*vdd} 4149.9n {0*vdd} 4150.1n {1*vdd} 4249.9n {1*vdd} 4250.1n {0*vdd} 4549.9n {0*vdd} 4550.1n {1*vdd} 4649.9n {1*vdd} 4650.1n {0*vdd} 4949.9n {0*vdd} 4950.1n {1*vdd} 5049.9n {1*vdd} 5050.1n {0*vdd} 5349.9n {0*vdd} 5350.1n {1*vdd} 5449.9n {1*vdd} 5450.1n {0*vdd} 5749.9n {0*vdd} 5750.1n {1*vdd} 5849.9n {1*vdd} 5850.1n {0*vdd} 6149.9n {0*vdd} 6150.1n {1*vdd} 6249.9n {1*vdd} 6250.1n {0*vdd} 8249.9n {0*vdd} 8250.1n {1*vdd} 8349.9n {1*vdd} 8350.1n {0*vdd} 8449.9n {0*vdd} 8450.1n {1*vdd} 8549.9n {1*vdd} 8550.1n {0*vdd} 8649.9n {0*vdd} 8650.1n {1*vdd} 8749.9n {1*vdd} 8750.1n {0*vdd} 8849.9n {0*vdd} 8850.1n {1*vdd} 8949.9n {1*vdd} 8950.1n {0*vdd} 9049.9n {0*vdd} 9050.1n {1*vdd} 9149.9n {1*vdd} 9150.1n {0*vdd} 9249.9n {0*vdd} 9250.1n {1*vdd} 9349.9n {1*vdd} 9350.1n {0*vdd} 9449.9n {0*vdd} 9450.1n {1*vdd} 9549.9n {1*vdd} 9550.1n {0*vdd} 9649.9n {0*vdd} 9650.1n {1*vdd} 9749.9n {1*vdd} 9750.1n {0*vdd})
Vdin12 din12_s 0 PWL(0n {0*vdd} 149.9n {0*vdd} 150.1n {1*vdd} 249.9n {1*vdd} 250.1n {0*vdd} 549.9n {0*vdd} 550.1n {1*vdd} 649.9n {1*vdd} 650.1n {0*vdd} 949.9n {0*vdd} 950.1n {1*vdd} 1049.9n {1*vdd} 1050.1n {0*vdd} 1349.9n {0*vdd} 1350.1n {1*vdd} 1449.9n {1*vdd} 1450.1n {0*vdd} 1749.9n {0*vdd} 1750.1n {1*vdd} 1849.9n {1*vdd} 1850.1n {0*vdd} 2149.9n {0*vdd} 2150.1n {1*vdd} 2249.9n {1*vdd} 2250.1n {0*vdd} 2549.9n {0*vdd} 2550.1n {1*vdd} 2649.9n {1*vdd} 2650.1n {0*vdd} 2949.9n {0*vdd} 2950.1n {1*vdd} 3049.9n {1*vdd} 3050.1n {0*vdd} 3549.9n {0*vdd} 3550.1n {1*vdd} 3649.9n {1*vdd} 3650.1n {0*vdd} 3949.9n {0*vdd} 3950.1n {1*vdd} 4049.9n {1*vdd} 4050.1n {0*vdd} 4349.9n {0*vdd} 4350.1n {1*vdd} 4449.9n {1*vdd} 4450.1n {0*vdd} 4749.9n {0*vdd} 4750.1n {1*vdd} 4849.9n {1*vdd} 4850.1n {0*vdd} 5149.9n {0*vdd} 5150.1n {1*vdd} 5249.9n {1*vdd} 5250.1n {0*vdd} 5549.9n {0*vdd} 5550.1n {1*vdd} 5649.9n {1*vdd} 5650.1n {0*vdd} 5949.9n {0*vdd} 5950.1n {1*vdd} 6049.9n {1*vdd} 6050.1n {0*vdd} 6349.9n {0*vdd} 6350.1n {1*vdd} 6449.9n {1*vdd} 6450.1n {0*vdd} 6849.9n {0*vdd} 6850.1n {1*vdd} 6949.9n {1*vdd} 6950.1n {0*vdd} 7249.9n {0*vdd} 7250.1n {1*vdd} 7349.9n {1*vdd} 7350.1n {0*vdd} 7649.9n {0*vdd} 7650.1n {1*vdd} 7749.9n {1*vdd} 7750.1n {0*vdd} 8049.9n {0*vdd} 8050.1n {1*vdd} 8149.9n {1*vdd} 8150.1n {0*vdd} 8449.9n {0*vdd} 8450.1n {1*vdd} 8549.9n {1*vdd} 8550.1n {0*vdd} 8849.9n {0*vdd} 8850.1n {1*vdd} 8949.9n {1*vdd} 8950.1n {0*vdd} 9249.9n {0*vdd} 9250.1n {1*vdd} 9349.9n {1*vdd} 9350.1n {0*vdd} 9649.9n {0*vdd} 9650.1n {1*vdd} 9749.9n {1*vdd} 9750.1n {0*vdd})
Vdin13 din13_s 0 PWL(0n {0*vdd} 349.9n {0*vdd} 350.1n {1*vdd} 449.9n {1*vdd} 450.1n {0*vdd} 749.9n {0*vdd} 750.1n {1*vdd} 849.9n {1*vdd} 850.1n {0*vdd} 1149.9n {0*vdd} 1150.1n {1*vdd} 1249.9n {1*vdd} 1250.1n {0*vdd} 1549.9n {0*vdd} 1550.1n {1*vdd} 1649.9n {1*vdd} 1650.1n {0*vdd} 1949.9n {0*vdd} 1950.1n {1*vdd} 2049.9n {1*vdd} 2050.1n {0*vdd} 2349.9n {0*vdd} 2350.1n {1*vdd} 2449.9n {1*vdd} 2450.1n {0*vdd} 2749.9n {0*vdd} 2750.1n {1*vdd} 2849.9n {1*vdd} 2850.1n {0*vdd} 3149.9n {0*vdd} 3150.1n {1*vdd} 3249.9n {1*vdd} 3250.1n {0*vdd} 3349.9n {0*vdd} 3350.1n {1*vdd} 3449.9n {1*vdd} 3450.1n {0*vdd} 3749.9n {0*vdd} 3750.1n {1*vdd} 3849.9n {1*vdd} 3850.1n {0*vdd} 4149.9n {0*vdd} 4150.1n {1*vdd} 4249.9n {1*vdd} 4250.1n {0*vdd} 4549.9n {0*vdd} 4550.1n {1*vdd} 4649.9n {1*vdd} 4650.1n {0*vdd} 4949.9n {0*vdd} 4950.1n {1*vdd} 5049.9n {1*vdd} 5050.1n {0*vdd} 5349.9n {0*vdd} 5350.1n {1*vdd} 5449.9n {1*vdd} 5450.1n {0*vdd} 5749.9n {0*vdd} 5750.1n {1*vdd} 5849.9n {1*vdd} 5850.1n {0*vdd} 6149.9n {0*vdd} 6150.1n {1*vdd} 6249.9n {1*vdd} 6250.1n {0*vdd} 7049.9n {0*vdd} 7050.1n {1*vdd} 7149.9n {1*vdd} 7150.1n {0*vdd} 7249.9n {0*vdd} 7250.1n {1*vdd} 7349.9n {1*vdd} 7350.1n {0*vdd} 7849.9n {0*vdd} 7850.1n {1*vdd} 7949.9n {1*vdd} 7950.1n {0*vdd} 8049.9n {0*vdd} 8050.1n {1*vdd} 8149.9n {1*vdd} 8150.1n {0*vdd} 8649.9n {0*vdd} 8650.1n {1*vdd} 8749.9n {1*vdd} 8750.1n {0*vdd} 8849.9n {0*vdd} 8850.1n {1*vdd} 8949.9n {1*vdd} 8950.1n {0*vdd} 9449.9n {0*vdd} 9450.1n {1*vdd} 9549.9n {1*vdd} 9550.1n {0*vdd} 9649.9n {0*vdd} 9650.1n {1*vdd} 9749.9n {1*vdd} 9750.1n {0*vdd})
Vdin14 din14_s 0 PWL(0n {0*vdd} 149.9n {0*vdd} 150.1n {1*vdd} 249.9n {1*vdd} 250.1n {0*vdd} 549.9n {0*vdd} 550.1n {1*vdd} 649.9n {1*vdd} 650.1n {0*vdd} 949.9n {0*vdd} 950.1n {1*vdd} 1049.9n {1*vdd} 1050.1n {0*vdd} 1349.9n {0*vdd} 1350.1n {1*vdd} 1449.9n {1*vdd} 1450.1n {0*vdd} 1749.9n {0*vdd} 1750.1n {1*vdd} 1849.9n {1*vdd} 1850.1n {0*vdd} 2149.9n {0*vdd} 2150.1n {1*vdd} 2249.9n {1*vdd} 2250.1n {0*vdd} 2549.9n {0*vdd} 2550.1n {1*vdd} 2649.9n {1*vdd} 2650.1n {0*vdd} 2949.9n {0*vdd} 2950.1n {1*vdd} 3049.9n {1*vdd} 3050.1n {0*vdd} 3549.9n {0*vdd} 3550.1n {1*vdd} 3649.9n {1*vdd} 3650.1n {0*vdd} 3949.9n {0*vdd} 3950.1n {1*vdd} 4049.9n {1*vdd} 4050.1n {0*vdd} 4349.9n {0*vdd} 4350.1n {1*vdd} 4449.9n {1*vdd} 4450.1n {0*vdd} 4749.9n {0*vdd} 4750.1n {1*vdd} 4849.9n {1*vdd} 4850.1n {0*vdd} 5149.9n {0*vdd} 5150.1n {1*vdd} 5249.9n {1*vdd} 5250.1n {0*vdd} 5549.9n {0*vdd} 5550.1n {1*vdd} 5649.9n {1*vdd} 5650.1n {0*vdd} 5949.9n {0*vdd} 5950.1n {1*vdd} 6049.9n {1*vdd} 6050.1n {0*vdd} 6349.9n {0*vdd} 6350.1n {1*vdd} 6449.9n {1*vdd} 6450.1n {0*vdd} 7449.9n {0*vdd} 7450.1n {1*vdd} 7549.9n {1*vdd} 7550.1n {0*vdd} 7649.9n {0*vdd} 7650.1n {1*vdd} 7749.9n {1*vdd} 7750.1n {0*vdd} 7849.9n {0*vdd} 7850.1n {1*vdd} 7949.9n {1*vdd} 7950.1n {0*vdd} 8049.9n {0*vdd} 8050.1n {1*vdd} 8149.9n {1*vdd} 8150.1n {0*vdd} 9049.9n {0*vdd} 9050.1n {1*vdd} 9149.9n {1*vdd} 9150.1n {0*vdd} 9249.9n {0*vdd} 9250.1n {1*vdd} 9349.9n {1*vdd} 9350.1n {0*vdd} 9449.9n {0*vdd} 9450.1n {1*vdd} 9549.9n {1*vdd} 9550.1n {0*vdd} 9649.9n {0*vdd} 9650.1n {1*vdd} 9749.9n {1*vdd} 9750.1n {0*vdd})
Vdin15 din15_s 0 PWL(0n {0*vdd} 349.9n {0*vdd} 350.1n {1*vdd} 449.9n {1*vdd} 450.1n {0*vdd} 749.9n {0*vdd} 750.1n {1*vdd} 849.9n {1*vdd} 850.1n {0*vdd} 1149.9n {0*vdd} 1150.1n {1*vdd} 1249.9n {1*vdd} 1250.1n {0*vdd} 1549.9n {0*vdd} 1550.1n {1*vdd} 1649.9n {1*vdd} 1650.1n {0*vdd} 1949.9n {0*vdd} 1950.1n {1*vdd} 2049.9n {1*vdd} 2050.1n {0*vdd} 2349.9n {0*vdd} 2350.1n {1*vdd} 2449.9n {1*vdd} 2450.1n {0*vdd} 2749.9n {0*vdd} 2750.1n {1*vdd} 2849.9n {1*vdd} 2850.1n {0*vdd} 3149.9n {0*vdd} 3150.1n {1*vdd} 3249.9n {1*vdd} 3250.1n {0*vdd} 3349.9n {0*vdd} 3350.1n {1*vdd} 3449.9n {1*vdd} 3450.1n {0*vdd} 3749.9n {0*vdd} 3750.1n {1*vdd} 3849.9n {1*vdd} 3850.1n {0*vdd} 4149.9n {0*vdd} 4150.1n {1*vdd} 4249.9n {1*vdd} 4250.1n {0*vdd} 4549.9n {0*vdd} 4550.1n {1*vdd} 4649.9n {1*vdd} 4650.1n {0*vdd} 4949.9n {0*vdd} 4950.1n {1*vdd} 5049.9n {1*vdd} 5050.1n {0*vdd} 5349.9n {0*vdd} 5350.1n {1*vdd} 5449.9n {1*vdd} 5450.1n {0*vdd} 5749.9n {0*vdd} 5750.1n {1*vdd} 5849.9n {1*vdd} 5850.1n {0*vdd} 6149.9n {0*vdd} 6150.1n {1*vdd} 6249.9n {1*vdd} 6250.1n {0*vdd} 8249.9n {0*vdd} 8250.1n {1*vdd} 8349.9n {1*vdd} 8350.1n {0*vdd} 8449.9n {0*vdd} 8450.1n {1*vdd} 8549.9n {1*vdd} 8550.1n {0*vdd} 8649.9n {0*vdd} 8650.1n {1*vdd} 8749.9n {1*vdd} 8750.1n {0*vdd} 8849.9n {0*vdd} 8850.1n {1*vdd} 8949.9n {1*vdd} 8950.1n {0*vdd} 9049.9n {0*vdd} 9050.1n {1*vdd} 9149.9n {1*vdd} 9150.1n {0*vdd} 9249.9n {0*vdd} 9250.1n {1*vdd} 9349.9n {1*vdd} 9350.1n {0*vdd} 9449.9n {0*vdd} 9450.1n {1*vdd} 9549.9n {1*vdd} 9550.1n {0*vdd} 9649.9n {0*vdd} 9650.1n {1*vdd} 9749.9n {1*vdd} 9750.1n {0*vdd})
Vsleep sleep_s 0 PWL(0n {0*vdd})
Vrst_n rst_n_s 0 PWL(0n {0*vdd} 30n {0*vdd} 30.2n {1*vdd})

* stored pattern
.ic v(xdut.xcol0.q0)={0*vdd} v(xdut.xcol0.qb0)={1*vdd}
.ic v(xdut.xcol1.q0)={1*vdd} v(xdut.xcol1.qb0)={0*vdd}
.ic v(xdut.xcol2.q0)={0*vdd} v(xdut.xcol2.qb0)={1*vdd}
.ic v(xdut.xcol3.q0)={1*vdd} v(xdut.xcol3.qb0)={0*vdd}
.ic v(xdut.xcol4.q0)={0*vdd} v(xdut.xcol4.qb0)={1*vdd}
.ic v(xdut.xcol5.q0)={1*vdd} v(xdut.xcol5.qb0)={0*vdd}
.ic v(xdut.xcol6.q0)={0*vdd} v(xdut.xcol6.qb0)={1*vdd}
.ic v(xdut.xcol7.q0)={1*vdd} v(xdut.xcol7.qb0)={0*vdd}
.ic v(xdut.xcol8.q0)={0*vdd} v(xdut.xcol8.qb0)={1*vdd}
.ic v(xdut.xcol9.q0)={1*vdd} v(xdut.xcol9.qb0)={0*vdd}
.ic v(xdut.xcol10.q0)={0*vdd} v(xdut.xcol10.qb0)={1*vdd}
.ic v(xdut.xcol11.q0)={1*vdd} v(xdut.xcol11.qb0)={0*vdd}
.ic v(xdut.xcol12.q0)={0*vdd} v(xdut.xcol12.qb0)={1*vdd}
.ic v(xdut.xcol13.q0)={1*vdd} v(xdut.xcol13.qb0)={0*vdd}
.ic v(xdut.xcol14.q0)={0*vdd} v(xdut.xcol14.qb0)={1*vdd}
.ic v(xdut.xcol15.q0)={1*vdd} v(xdut.xcol15.qb0)={0*vdd}
.ic v(xdut.xcol0.q1)={1*vdd} v(xdut.xcol0.qb1)={0*vdd}
.ic v(xdut.xcol1.q1)={0*vdd} v(xdut.xcol1.qb1)={1*vdd}
.ic v(xdut.xcol2.q1)={1*vdd} v(xdut.xcol2.qb1)={0*vdd}
.ic v(xdut.xcol3.q1)={0*vdd} v(xdut.xcol3.qb1)={1*vdd}
.ic v(xdut.xcol4.q1)={1*vdd} v(xdut.xcol4.qb1)={0*vdd}
.ic v(xdut.xcol5.q1)={0*vdd} v(xdut.xcol5.qb1)={1*vdd}
.ic v(xdut.xcol6.q1)={1*vdd} v(xdut.xcol6.qb1)={0*vdd}
.ic v(xdut.xcol7.q1)={0*vdd} v(xdut.xcol7.qb1)={1*vdd}
.ic v(xdut.xcol8.q1)={1*vdd} v(xdut.xcol8.qb1)={0*vdd}
.ic v(xdut.xcol9.q1)={0*vdd} v(xdut.xcol9.qb1)={1*vdd}
.ic v(xdut.xcol10.q1)={1*vdd} v(xdut.xcol10.qb1)={0*vdd}
.ic v(xdut.xcol11.q1)={0*vdd} v(xdut.xcol11.qb1)={1*vdd}
.ic v(xdut.xcol12.q1)={1*vdd} v(xdut.xcol12.qb1)={0*vdd}
.ic v(xdut.xcol13.q1)={0*vdd} v(xdut.xcol13.qb1)={1*vdd}
.ic v(xdut.xcol14.q1)={1*vdd} v(xdut.xcol14.qb1)={0*vdd}
.ic v(xdut.xcol15.q1)={0*vdd} v(xdut.xcol15.qb1)={1*vdd}
.ic v(xdut.xcol0.q2)={0*vdd} v(xdut.xcol0.qb2)={1*vdd}
.ic v(xdut.xcol1.q2)={1*vdd} v(xdut.xcol1.qb2)={0*vdd}
.ic v(xdut.xcol2.q2)={0*vdd} v(xdut.xcol2.qb2)={1*vdd}
.ic v(xdut.xcol3.q2)={1*vdd} v(xdut.xcol3.qb2)={0*vdd}
.ic v(xdut.xcol4.q2)={0*vdd} v(xdut.xcol4.qb2)={1*vdd}
.ic v(xdut.xcol5.q2)={1*vdd} v(xdut.xcol5.qb2)={0*vdd}
.ic v(xdut.xcol6.q2)={0*vdd} v(xdut.xcol6.qb2)={1*vdd}
.ic v(xdut.xcol7.q2)={1*vdd} v(xdut.xcol7.qb2)={0*vdd}
.ic v(xdut.xcol8.q2)={0*vdd} v(xdut.xcol8.qb2)={1*vdd}
.ic v(xdut.xcol9.q2)={1*vdd} v(xdut.xcol9.qb2)={0*vdd}
.ic v(xdut.xcol10.q2)={0*vdd} v(xdut.xcol10.qb2)={1*vdd}
.ic v(xdut.xcol11.q2)={1*vdd} v(xdut.xcol11.qb2)={0*vdd}
.ic v(xdut.xcol12.q2)={0*vdd} v(xdut.xcol12.qb2)={1*vdd}
.ic v(xdut.xcol13.q2)={1*vdd} v(xdut.xcol13.qb2)={0*vdd}
.ic v(xdut.xcol14.q2)={0*vdd} v(xdut.xcol14.qb2)={1*vdd}
.ic v(xdut.xcol15.q2)={1*vdd} v(xdut.xcol15.qb2)={0*vdd}
.ic v(xdut.xcol0.q3)={1*vdd} v(xdut.xcol0.qb3)={0*vdd}
.ic v(xdut.xcol1.q3)={0*vdd} v(xdut.xcol1.qb3)={1*vdd}
.ic v(xdut.xcol2.q3)={1*vdd} v(xdut.xcol2.qb3)={0*vdd}
.ic v(xdut.xcol3.q3)={0*vdd} v(xdut.xcol3.qb3)={1*vdd}
.ic v(xdut.xcol4.q3)={1*vdd} v(xdut.xcol4.qb3)={0*vdd}
.ic v(xdut.xcol5.q3)={0*vdd} v(xdut.xcol5.qb3)={1*vdd}
.ic v(xdut.xcol6.q3)={1*vdd} v(xdut.xcol6.qb3)={0*vdd}
.ic v(xdut.xcol7.q3)={0*vdd} v(xdut.xcol7.qb3)={1*vdd}
.ic v(xdut.xcol8.q3)={1*vdd} v(xdut.xcol8.qb3)={0*vdd}
.ic v(xdut.xcol9.q3)={0*vdd} v(xdut.xcol9.qb3)={1*vdd}
.ic v(xdut.xcol10.q3)={1*vdd} v(xdut.xcol10.qb3)={0*vdd}
.ic v(xdut.xcol11.q3)={0*vdd} v(xdut.xcol11.qb3)={1*vdd}
.ic v(xdut.xcol12.q3)={1*vdd} v(xdut.xcol12.qb3)={0*vdd}
.ic v(xdut.xcol13.q3)={0*vdd} v(xdut.xcol13.qb3)={1*vdd}
.ic v(xdut.xcol14.q3)={1*vdd} v(xdut.xcol14.qb3)={0*vdd}
.ic v(xdut.xcol15.q3)={0*vdd} v(xdut.xcol15.qb3)={1*vdd}
.ic v(xdut.xcol0.q4)={0*vdd} v(xdut.xcol0.qb4)={1*vdd}
.ic v(xdut.xcol1.q4)={1*vdd} v(xdut.xcol1.qb4)={0*vdd}
.ic v(xdut.xcol2.q4)={0*vdd} v(xdut.xcol2.qb4)={1*vdd}
.ic v(xdut.xcol3.q4)={1*vdd} v(xdut.xcol3.qb4)={0*vdd}
.ic v(xdut.xcol4.q4)={0*vdd} v(xdut.xcol4.qb4)={1*vdd}
.ic v(xdut.xcol5.q4)={1*vdd} v(xdut.xcol5.qb4)={0*vdd}
.ic v(xdut.xcol6.q4)={0*vdd} v(xdut.xcol6.qb4)={1*vdd}
.ic v(xdut.xcol7.q4)={1*vdd} v(xdut.xcol7.qb4)={0*vdd}
.ic v(xdut.xcol8.q4)={0*vdd} v(xdut.xcol8.qb4)={1*vdd}
.ic v(xdut.xcol9.q4)={1*vdd} v(xdut.xcol9.qb4)={0*vdd}
.ic v(xdut.xcol10.q4)={0*vdd} v(xdut.xcol10.qb4)={1*vdd}
.ic v(xdut.xcol11.q4)={1*vdd} v(xdut.xcol11.qb4)={0*vdd}
.ic v(xdut.xcol12.q4)={0*vdd} v(xdut.xcol12.qb4)={1*vdd}
.ic v(xdut.xcol13.q4)={1*vdd} v(xdut.xcol13.qb4)={0*vdd}
.ic v(xdut.xcol14.q4)={0*vdd} v(xdut.xcol14.qb4)={1*vdd}
.ic v(xdut.xcol15.q4)={1*vdd} v(xdut.xcol15.qb4)={0*vdd}
.ic v(xdut.xcol0.q5)={1*vdd} v(xdut.xcol0.qb5)={0*vdd}
.ic v(xdut.xcol1.q5)={0*vdd} v(xdut.xcol1.qb5)={1*vdd}
.ic v(xdut.xcol2.q5)={1*vdd} v(xdut.xcol2.qb5)={0*vdd}
.ic v(xdut.xcol3.q5)={0*vdd} v(xdut.xcol3.qb5)={1*vdd}
.ic v(xdut.xcol4.q5)={1*vdd} v(xdut.xcol4.qb5)={0*vdd}
.ic v(xdut.xcol5.q5)={0*vdd} v(xdut.xcol5.qb5)={1*vdd}
.ic v(xdut.xcol6.q5)={1*vdd} v(xdut.xcol6.qb5)={0*vdd}
.ic v(xdut.xcol7.q5)={0*vdd} v(xdut.xcol7.qb5)={1*vdd}
.ic v(xdut.xcol8.q5)={1*vdd} v(xdut.xcol8.qb5)={0*vdd}
.ic v(xdut.xcol9.q5)={0*vdd} v(xdut.xcol9.qb5)={1*vdd}
.ic v(xdut.xcol10.q5)={1*vdd} v(xdut.xcol10.qb5)={0*vdd}
.ic v(xdut.xcol11.q5)={0*vdd} v(xdut.xcol11.qb5)={1*vdd}
.ic v(xdut.xcol12.q5)={1*vdd} v(xdut.xcol12.qb5)={0*vdd}
.ic v(xdut.xcol13.q5)={0*vdd} v(xdut.xcol13.qb5)={1*vdd}
.ic v(xdut.xcol14.q5)={1*vdd} v(xdut.xcol14.qb5)={0*vdd}
.ic v(xdut.xcol15.q5)={0*vdd} v(xdut.xcol15.qb5)={1*vdd}
.ic v(xdut.xcol0.q6)={0*vdd} v(xdut.xcol0.qb6)={1*vdd}
.ic v(xdut.xcol1.q6)={1*vdd} v(xdut.xcol1.qb6)={0*vdd}
.ic v(xdut.xcol2.q6)={0*vdd} v(xdut.xcol2.qb6)={1*vdd}
.ic v(xdut.xcol3.q6)={1*vdd} v(xdut.xcol3.qb6)={0*vdd}
.ic v(xdut.xcol4.q6)={0*vdd} v(xdut.xcol4.qb6)={1*vdd}
.ic v(xdut.xcol5.q6)={1*vdd} v(xdut.xcol5.qb6)={0*vdd}
.ic v(xdut.xcol6.q6)={0*vdd} v(xdut.xcol6.qb6)={1*vdd}
.ic v(xdut.xcol7.q6)={1*vdd} v(xdut.xcol7.qb6)={0*vdd}
.ic v(xdut.xcol8.q6)={0*vdd} v(xdut.xcol8.qb6)={1*vdd}
.ic v(xdut.xcol9.q6)={1*vdd} v(xdut.xcol9.qb6)={0*vdd}
.ic v(xdut.xcol10.q6)={0*vdd} v(xdut.xcol10.qb6)={1*vdd}
.ic v(xdut.xcol11.q6)={1*vdd} v(xdut.xcol11.qb6)={0*vdd}
.ic v(xdut.xcol12.q6)={0*vdd} v(xdut.xcol12.qb6)={1*vdd}
.ic v(xdut.xcol13.q6)={1*vdd} v(xdut.xcol13.qb6)={0*vdd}
.ic v(xdut.xcol14.q6)={0*vdd} v(xdut.xcol14.qb6)={1*vdd}
.ic v(xdut.xcol15.q6)={1*vdd} v(xdut.xcol15.qb6)={0*vdd}
.ic v(xdut.xcol0.q7)={1*vdd} v(xdut.xcol0.qb7)={0*vdd}
.ic v(xdut.xcol1.q7)={0*vdd} v(xdut.xcol1.qb7)={1*vdd}
.ic v(xdut.xcol2.q7)={1*vdd} v(xdut.xcol2.qb7)={0*vdd}
.ic v(xdut.xcol3.q7)={0*vdd} v(xdut.xcol3.qb7)={1*vdd}
.ic v(xdut.xcol4.q7)={1*vdd} v(xdut.xcol4.qb7)={0*vdd}
.ic v(xdut.xcol5.q7)={0*vdd} v(xdut.xcol5.qb7)={1*vdd}
.ic v(xdut.xcol6.q7)={1*vdd} v(xdut.xcol6.qb7)={0*vdd}
.ic v(xdut.xcol7.q7)={0*vdd} v(xdut.xcol7.qb7)={1*vdd}
.ic v(xdut.xcol8.q7)={1*vdd} v(xdut.xcol8.qb7)={0*vdd}
.ic v(xdut.xcol9.q7)={0*vdd} v(xdut.xcol9.qb7)={1*vdd}
.ic v(xdut.xcol10.q7)={1*vdd} v(xdut.xcol10.qb7)={0*vdd}
.ic v(xdut.xcol11.q7)={0*vdd} v(xdut.xcol11.qb7)={1*vdd}
.ic v(xdut.xcol12.q7)={1*vdd} v(xdut.xcol12.qb7)={0*vdd}
.ic v(xdut.xcol13.q7)={0*vdd} v(xdut.xcol13.qb7)={1*vdd}
.ic v(xdut.xcol14.q7)={1*vdd} v(xdut.xcol14.qb7)={0*vdd}
.ic v(xdut.xcol15.q7)={0*vdd} v(xdut.xcol15.qb7)={1*vdd}
.ic v(xdut.xcol0.q8)={0*vdd} v(xdut.xcol0.qb8)={1*vdd}
.ic v(xdut.xcol1.q8)={1*vdd} v(xdut.xcol1.qb8)={0*vdd}
.ic v(xdut.xcol2.q8)={0*vdd} v(xdut.xcol2.qb8)={1*vdd}
.ic v(xdut.xcol3.q8)={1*vdd} v(xdut.xcol3.qb8)={0*vdd}
.ic v(xdut.xcol4.q8)={0*vdd} v(xdut.xcol4.qb8)={1*vdd}
.ic v(xdut.xcol5.q8)={1*vdd} v(xdut.xcol5.qb8)={0*vdd}
.ic v(xdut.xcol6.q8)={0*vdd} v(xdut.xcol6.qb8)={1*vdd}
.ic v(xdut.xcol7.q8)={1*vdd} v(xdut.xcol7.qb8)={0*vdd}
.ic v(xdut.xcol8.q8)={0*vdd} v(xdut.xcol8.qb8)={1*vdd}
.ic v(xdut.xcol9.q8)={1*vdd} v(xdut.xcol9.qb8)={0*vdd}
.ic v(xdut.xcol10.q8)={0*vdd} v(xdut.xcol10.qb8)={1*vdd}
.ic v(xdut.xcol11.q8)={1*vdd} v(xdut.xcol11.qb8)={0*vdd}
.ic v(xdut.xcol12.q8)={0*vdd} v(xdut.xcol12.qb8)={1*vdd}
.ic v(xdut.xcol13.q8)={1*vdd} v(xdut.xcol13.qb8)={0*vdd}
.ic v(xdut.xcol14.q8)={0*vdd} v(xdut.xcol14.qb8)={1*vdd}
.ic v(xdut.xcol15.q8)={1*vdd} v(xdut.xcol15.qb8)={0*vdd}
.ic v(xdut.xcol0.q9)={1*vdd} v(xdut.xcol0.qb9)={0*vdd}
.ic v(xdut.xcol1.q9)={0*vdd} v(xdut.xcol1.qb9)={1*vdd}
.ic v(xdut.xcol2.q9)={1*vdd} v(xdut.xcol2.qb9)={0*vdd}
.ic v(xdut.xcol3.q9)={0*vdd} v(xdut.xcol3.qb9)={1*vdd}
.ic v(xdut.xcol4.q9)={1*vdd} v(xdut.xcol4.qb9)={0*vdd}
.ic v(xdut.xcol5.q9)={0*vdd} v(xdut.xcol5.qb9)={1*vdd}
.ic v(xdut.xcol6.q9)={1*vdd} v(xdut.xcol6.qb9)={0*vdd}
.ic v(xdut.xcol7.q9)={0*vdd} v(xdut.xcol7.qb9)={1*vdd}
.ic v(xdut.xcol8.q9)={1*vdd} v(xdut.xcol8.qb9)={0*vdd}
.ic v(xdut.xcol9.q9)={0*vdd} v(xdut.xcol9.qb9)={1*vdd}
.ic v(xdut.xcol10.q9)={1*vdd} v(xdut.xcol10.qb9)={0*vdd}
.ic v(xdut.xcol11.q9)={0*vdd} v(xdut.xcol11.qb9)={1*vdd}
.ic v(xdut.xcol12.q9)={1*vdd} v(xdut.xcol12.qb9)={0*vdd}
.ic v(xdut.xcol13.q9)={0*vdd} v(xdut.xcol13.qb9)={1*vdd}
.ic v(xdut.xcol14.q9)={1*vdd} v(xdut.xcol14.qb9)={0*vdd}
.ic v(xdut.xcol15.q9)={0*vdd} v(xdut.xcol15.qb9)={1*vdd}
.ic v(xdut.xcol0.q10)={0*vdd} v(xdut.xcol0.qb10)={1*vdd}
.ic v(xdut.xcol1.q10)={1*vdd} v(xdut.xcol1.qb10)={0*vdd}
.ic v(xdut.xcol2.q10)={0*vdd} v(xdut.xcol2.qb10)={1*vdd}
.ic v(xdut.xcol3.q10)={1*vdd} v(xdut.xcol3.qb10)={0*vdd}
.ic v(xdut.xcol4.q10)={0*vdd} v(xdut.xcol4.qb10)={1*vdd}
.ic v(xdut.xcol5.q10)={1*vdd} v(xdut.xcol5.qb10)={0*vdd}
.ic v(xdut.xcol6.q10)={0*vdd} v(xdut.xcol6.qb10)={1*vdd}
.ic v(xdut.xcol7.q10)={1*vdd} v(xdut.xcol7.qb10)={0*vdd}
.ic v(xdut.xcol8.q10)={0*vdd} v(xdut.xcol8.qb10)={1*vdd}
.ic v(xdut.xcol9.q10)={1*vdd} v(xdut.xcol9.qb10)={0*vdd}
.ic v(xdut.xcol10.q10)={0*vdd} v(xdut.xcol10.qb10)={1*vdd}
.ic v(xdut.xcol11.q10)={1*vdd} v(xdut.xcol11.qb10)={0*vdd}
.ic v(xdut.xcol12.q10)={0*vdd} v(xdut.xcol12.qb10)={1*vdd}
.ic v(xdut.xcol13.q10)={1*vdd} v(xdut.xcol13.qb10)={0*vdd}
.ic v(xdut.xcol14.q10)={0*vdd} v(xdut.xcol14.qb10)={1*vdd}
.ic v(xdut.xcol15.q10)={1*vdd} v(xdut.xcol15.qb10)={0*vdd}
.ic v(xdut.xcol0.q11)={1*vdd} v(xdut.xcol0.qb11)={0*vdd}
.ic v(xdut.xcol1.q11)={0*vdd} v(xdut.xcol1.qb11)={1*vdd}
.ic v(xdut.xcol2.q11)={1*vdd} v(xdut.xcol2.qb11)={0*vdd}
.ic v(xdut.xcol3.q11)={0*vdd} v(xdut.xcol3.qb11)={1*vdd}
.ic v(xdut.xcol4.q11)={1*vdd} v(xdut.xcol4.qb11)={0*vdd}
.ic v(xdut.xcol5.q11)={0*vdd} v(xdut.xcol5.qb11)={1*vdd}
.ic v(xdut.xcol6.q11)={1*vdd} v(xdut.xcol6.qb11)={0*vdd}
.ic v(xdut.xcol7.q11)={0*vdd} v(xdut.xcol7.qb11)={1*vdd}
.ic v(xdut.xcol8.q11)={1*vdd} v(xdut.xcol8.qb11)={0*vdd}
.ic v(xdut.xcol9.q11)={0*vdd} v(xdut.xcol9.qb11)={1*vdd}
.ic v(xdut.xcol10.q11)={1*vdd} v(xdut.xcol10.qb11)={0*vdd}
.ic v(xdut.xcol11.q11)={0*vdd} v(xdut.xcol11.qb11)={1*vdd}
.ic v(xdut.xcol12.q11)={1*vdd} v(xdut.xcol12.qb11)={0*vdd}
.ic v(xdut.xcol13.q11)={0*vdd} v(xdut.xcol13.qb11)={1*vdd}
.ic v(xdut.xcol14.q11)={1*vdd} v(xdut.xcol14.qb11)={0*vdd}
.ic v(xdut.xcol15.q11)={0*vdd} v(xdut.xcol15.qb11)={1*vdd}
.ic v(xdut.xcol0.q12)={0*vdd} v(xdut.xcol0.qb12)={1*vdd}
.ic v(xdut.xcol1.q12)={1*vdd} v(xdut.xcol1.qb12)={0*vdd}
.ic v(xdut.xcol2.q12)={0*vdd} v(xdut.xcol2.qb12)={1*vdd}
.ic v(xdut.xcol3.q12)={1*vdd} v(xdut.xcol3.qb12)={0*vdd}
.ic v(xdut.xcol4.q12)={0*vdd} v(xdut.xcol4.qb12)={1*vdd}
.ic v(xdut.xcol5.q12)={1*vdd} v(xdut.xcol5.qb12)={0*vdd}
.ic v(xdut.xcol6.q12)={0*vdd} v(xdut.xcol6.qb12)={1*vdd}
.ic v(xdut.xcol7.q12)={1*vdd} v(xdut.xcol7.qb12)={0*vdd}
.ic v(xdut.xcol8.q12)={0*vdd} v(xdut.xcol8.qb12)={1*vdd}
.ic v(xdut.xcol9.q12)={1*vdd} v(xdut.xcol9.qb12)={0*vdd}
.ic v(xdut.xcol10.q12)={0*vdd} v(xdut.xcol10.qb12)={1*vdd}
.ic v(xdut.xcol11.q12)={1*vdd} v(xdut.xcol11.qb12)={0*vdd}
.ic v(xdut.xcol12.q12)={0*vdd} v(xdut.xcol12.qb12)={1*vdd}
.ic v(xdut.xcol13.q12)={1*vdd} v(xdut.xcol13.qb12)={0*vdd}
.ic v(xdut.xcol14.q12)={0*vdd} v(xdut.xcol14.qb12)={1*vdd}
.ic v(xdut.xcol15.q12)={1*vdd} v(xdut.xcol15.qb12)={0*vdd}
.ic v(xdut.xcol0.q13)={1*vdd} v(xdut.xcol0.qb13)={0*vdd}
.ic v(xdut.xcol1.q13)={0*vdd} v(xdut.xcol1.qb13)={1*vdd}
.ic v(xdut.xcol2.q13)={1*vdd} v(xdut.xcol2.qb13)={0*vdd}
.ic v(xdut.xcol3.q13)={0*vdd} v(xdut.xcol3.qb13)={1*vdd}
.ic v(xdut.xcol4.q13)={1*vdd} v(xdut.xcol4.qb13)={0*vdd}
.ic v(xdut.xcol5.q13)={0*vdd} v(xdut.xcol5.qb13)={1*vdd}
.ic v(xdut.xcol6.q13)={1*vdd} v(xdut.xcol6.qb13)={0*vdd}
.ic v(xdut.xcol7.q13)={0*vdd} v(xdut.xcol7.qb13)={1*vdd}
.ic v(xdut.xcol8.q13)={1*vdd} v(xdut.xcol8.qb13)={0*vdd}
.ic v(xdut.xcol9.q13)={0*vdd} v(xdut.xcol9.qb13)={1*vdd}
.ic v(xdut.xcol10.q13)={1*vdd} v(xdut.xcol10.qb13)={0*vdd}
.ic v(xdut.xcol11.q13)={0*vdd} v(xdut.xcol11.qb13)={1*vdd}
.ic v(xdut.xcol12.q13)={1*vdd} v(xdut.xcol12.qb13)={0*vdd}
.ic v(xdut.xcol13.q13)={0*vdd} v(xdut.xcol13.qb13)={1*vdd}
.ic v(xdut.xcol14.q13)={1*vdd} v(xdut.xcol14.qb13)={0*vdd}
.ic v(xdut.xcol15.q13)={0*vdd} v(xdut.xcol15.qb13)={1*vdd}
.ic v(xdut.xcol0.q14)={0*vdd} v(xdut.xcol0.qb14)={1*vdd}
.ic v(xdut.xcol1.q14)={1*vdd} v(xdut.xcol1.qb14)={0*vdd}
.ic v(xdut.xcol2.q14)={0*vdd} v(xdut.xcol2.qb14)={1*vdd}
.ic v(xdut.xcol3.q14)={1*vdd} v(xdut.xcol3.qb14)={0*vdd}
.ic v(xdut.xcol4.q14)={0*vdd} v(xdut.xcol4.qb14)={1*vdd}
.ic v(xdut.xcol5.q14)={1*vdd} v(xdut.xcol5.qb14)={0*vdd}
.ic v(xdut.xcol6.q14)={0*vdd} v(xdut.xcol6.qb14)={1*vdd}
.ic v(xdut.xcol7.q14)={1*vdd} v(xdut.xcol7.qb14)={0*vdd}
.ic v(xdut.xcol8.q14)={0*vdd} v(xdut.xcol8.qb14)={1*vdd}
.ic v(xdut.xcol9.q14)={1*vdd} v(xdut.xcol9.qb14)={0*vdd}
.ic v(xdut.xcol10.q14)={0*vdd} v(xdut.xcol10.qb14)={1*vdd}
.ic v(xdut.xcol11.q14)={1*vdd} v(xdut.xcol11.qb14)={0*vdd}
.ic v(xdut.xcol12.q14)={0*vdd} v(xdut.xcol12.qb14)={1*vdd}
.ic v(xdut.xcol13.q14)={1*vdd} v(xdut.xcol13.qb14)={0*vdd}
.ic v(xdut.xcol14.q14)={0*vdd} v(xdut.xcol14.qb14)={1*vdd}
.ic v(xdut.xcol15.q14)={1*vdd} v(xdut.xcol15.qb14)={0*vdd}
.ic v(xdut.xcol0.q15)={1*vdd} v(xdut.xcol0.qb15)={0*vdd}
.ic v(xdut.xcol1.q15)={0*vdd} v(xdut.xcol1.qb15)={1*vdd}
.ic v(xdut.xcol2.q15)={1*vdd} v(xdut.xcol2.qb15)={0*vdd}
.ic v(xdut.xcol3.q15)={0*vdd} v(xdut.xcol3.qb15)={1*vdd}
.ic v(xdut.xcol4.q15)={1*vdd} v(xdut.xcol4.qb15)={0*vdd}
.ic v(xdut.xcol5.q15)={0*vdd} v(xdut.xcol5.qb15)={1*vdd}
.ic v(xdut.xcol6.q15)={1*vdd} v(xdut.xcol6.qb15)={0*vdd}
.ic v(xdut.xcol7.q15)={0*vdd} v(xdut.xcol7.qb15)={1*vdd}
.ic v(xdut.xcol8.q15)={1*vdd} v(xdut.xcol8.qb15)={0*vdd}
.ic v(xdut.xcol9.q15)={0*vdd} v(xdut.xcol9.qb15)={1*vdd}
.ic v(xdut.xcol10.q15)={1*vdd} v(xdut.xcol10.qb15)={0*vdd}
.ic v(xdut.xcol11.q15)={0*vdd} v(xdut.xcol11.qb15)={1*vdd}
.ic v(xdut.xcol12.q15)={1*vdd} v(xdut.xcol12.qb15)={0*vdd}
.ic v(xdut.xcol13.q15)={0*vdd} v(xdut.xcol13.qb15)={1*vdd}
.ic v(xdut.xcol14.q15)={1*vdd} v(xdut.xcol14.qb15)={0*vdd}
.ic v(xdut.xcol15.q15)={0*vdd} v(xdut.xcol15.qb15)={1*vdd}

.option klu method=gear trtol=4
.save v(clk) v(sleep) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) i(vvdd)
.tran 5n 10160n 0 5n uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata macro.txt v(clk) v(sleep) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) i(vvdd)
rusage all
.endc

.end
