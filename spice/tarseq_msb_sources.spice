* tarseq_msb_sources

.subckt tarseq_msb_sources
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31
+ D32 D33 D34 D35 D36 D37 D38 D39 D40 D41 D42 D43 D44 D45 D46 D47
+ D48 D49 D50 D51 D52 D53 D54 D55 D56 D57 D58 D59 D60 D61 D62 VBN
+ AVSS

* Every quarter is its own instance so that it gets its own mismatch draw.

xq0_0 D0 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u  ; 5.3 um2 for a unit sigma of 0.12 LSB at slow_cold, 0.5 V overdrive at 4 uA
xq0_1 D0 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq0_2 D0 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq0_3 D0 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq1_0 D1 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq1_1 D1 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq1_2 D1 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq1_3 D1 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq2_0 D2 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq2_1 D2 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq2_2 D2 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq2_3 D2 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq3_0 D3 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq3_1 D3 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq3_2 D3 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq3_3 D3 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq4_0 D4 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq4_1 D4 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq4_2 D4 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq4_3 D4 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq5_0 D5 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq5_1 D5 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq5_2 D5 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq5_3 D5 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq6_0 D6 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq6_1 D6 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq6_2 D6 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq6_3 D6 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq7_0 D7 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq7_1 D7 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq7_2 D7 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq7_3 D7 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq8_0 D8 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq8_1 D8 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq8_2 D8 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq8_3 D8 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq9_0 D9 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq9_1 D9 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq9_2 D9 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq9_3 D9 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq10_0 D10 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq10_1 D10 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq10_2 D10 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq10_3 D10 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq11_0 D11 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq11_1 D11 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq11_2 D11 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq11_3 D11 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq12_0 D12 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq12_1 D12 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq12_2 D12 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq12_3 D12 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq13_0 D13 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq13_1 D13 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq13_2 D13 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq13_3 D13 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq14_0 D14 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq14_1 D14 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq14_2 D14 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq14_3 D14 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq15_0 D15 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq15_1 D15 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq15_2 D15 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq15_3 D15 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq16_0 D16 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq16_1 D16 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq16_2 D16 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq16_3 D16 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq17_0 D17 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq17_1 D17 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq17_2 D17 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq17_3 D17 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq18_0 D18 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq18_1 D18 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq18_2 D18 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq18_3 D18 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq19_0 D19 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq19_1 D19 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq19_2 D19 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq19_3 D19 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq20_0 D20 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq20_1 D20 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq20_2 D20 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq20_3 D20 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq21_0 D21 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq21_1 D21 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq21_2 D21 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq21_3 D21 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq22_0 D22 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq22_1 D22 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq22_2 D22 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq22_3 D22 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq23_0 D23 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq23_1 D23 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq23_2 D23 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq23_3 D23 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq24_0 D24 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq24_1 D24 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq24_2 D24 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq24_3 D24 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq25_0 D25 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq25_1 D25 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq25_2 D25 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq25_3 D25 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq26_0 D26 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq26_1 D26 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq26_2 D26 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq26_3 D26 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq27_0 D27 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq27_1 D27 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq27_2 D27 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq27_3 D27 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq28_0 D28 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq28_1 D28 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq28_2 D28 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq28_3 D28 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq29_0 D29 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq29_1 D29 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq29_2 D29 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq29_3 D29 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq30_0 D30 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq30_1 D30 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq30_2 D30 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq30_3 D30 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq31_0 D31 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq31_1 D31 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq31_2 D31 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq31_3 D31 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq32_0 D32 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq32_1 D32 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq32_2 D32 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq32_3 D32 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq33_0 D33 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq33_1 D33 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq33_2 D33 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq33_3 D33 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq34_0 D34 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq34_1 D34 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq34_2 D34 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq34_3 D34 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq35_0 D35 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq35_1 D35 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq35_2 D35 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq35_3 D35 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq36_0 D36 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq36_1 D36 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq36_2 D36 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq36_3 D36 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq37_0 D37 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq37_1 D37 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq37_2 D37 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq37_3 D37 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq38_0 D38 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq38_1 D38 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq38_2 D38 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq38_3 D38 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq39_0 D39 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq39_1 D39 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq39_2 D39 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq39_3 D39 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq40_0 D40 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq40_1 D40 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq40_2 D40 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq40_3 D40 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq41_0 D41 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq41_1 D41 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq41_2 D41 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq41_3 D41 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq42_0 D42 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq42_1 D42 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq42_2 D42 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq42_3 D42 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq43_0 D43 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq43_1 D43 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq43_2 D43 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq43_3 D43 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq44_0 D44 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq44_1 D44 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq44_2 D44 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq44_3 D44 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq45_0 D45 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq45_1 D45 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq45_2 D45 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq45_3 D45 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq46_0 D46 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq46_1 D46 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq46_2 D46 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq46_3 D46 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq47_0 D47 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq47_1 D47 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq47_2 D47 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq47_3 D47 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq48_0 D48 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq48_1 D48 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq48_2 D48 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq48_3 D48 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq49_0 D49 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq49_1 D49 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq49_2 D49 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq49_3 D49 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq50_0 D50 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq50_1 D50 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq50_2 D50 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq50_3 D50 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq51_0 D51 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq51_1 D51 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq51_2 D51 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq51_3 D51 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq52_0 D52 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq52_1 D52 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq52_2 D52 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq52_3 D52 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq53_0 D53 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq53_1 D53 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq53_2 D53 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq53_3 D53 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq54_0 D54 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq54_1 D54 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq54_2 D54 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq54_3 D54 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq55_0 D55 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq55_1 D55 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq55_2 D55 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq55_3 D55 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq56_0 D56 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq56_1 D56 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq56_2 D56 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq56_3 D56 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq57_0 D57 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq57_1 D57 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq57_2 D57 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq57_3 D57 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq58_0 D58 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq58_1 D58 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq58_2 D58 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq58_3 D58 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq59_0 D59 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq59_1 D59 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq59_2 D59 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq59_3 D59 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq60_0 D60 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq60_1 D60 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq60_2 D60 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq60_3 D60 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq61_0 D61 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq61_1 D61 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq61_2 D61 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq61_3 D61 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

xq62_0 D62 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq62_1 D62 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq62_2 D62 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq62_3 D62 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

.ends tarseq_msb_sources
