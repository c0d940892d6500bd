* tarseq_msb_switches

.subckt tarseq_msb_switches
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31
+ D32 D33 D34 D35 D36 D37 D38 D39 D40 D41 D42 D43 D44 D45 D46 D47
+ D48 D49 D50 D51 D52 D53 D54 D55 D56 D57 D58 D59 D60 D61 D62
+ SWP0 SWP1 SWP2 SWP3 SWP4 SWP5 SWP6 SWP7 SWP8 SWP9 SWP10 SWP11 SWP12 SWP13 SWP14 SWP15
+ SWP16 SWP17 SWP18 SWP19 SWP20 SWP21 SWP22 SWP23 SWP24 SWP25 SWP26 SWP27 SWP28 SWP29 SWP30 SWP31
+ SWP32 SWP33 SWP34 SWP35 SWP36 SWP37 SWP38 SWP39 SWP40 SWP41 SWP42 SWP43 SWP44 SWP45 SWP46 SWP47
+ SWP48 SWP49 SWP50 SWP51 SWP52 SWP53 SWP54 SWP55 SWP56 SWP57 SWP58 SWP59 SWP60 SWP61 SWP62
+ SWN0 SWN1 SWN2 SWN3 SWN4 SWN5 SWN6 SWN7 SWN8 SWN9 SWN10 SWN11 SWN12 SWN13 SWN14 SWN15
+ SWN16 SWN17 SWN18 SWN19 SWN20 SWN21 SWN22 SWN23 SWN24 SWN25 SWN26 SWN27 SWN28 SWN29 SWN30 SWN31
+ SWN32 SWN33 SWN34 SWN35 SWN36 SWN37 SWN38 SWN39 SWN40 SWN41 SWN42 SWN43 SWN44 SWN45 SWN46 SWN47
+ SWN48 SWN49 SWN50 SWN51 SWN52 SWN53 SWN54 SWN55 SWN56 SWN57 SWN58 SWN59 SWN60 SWN61 SWN62
+ OUTP OUTN VBC AVSS

* cascode, then the switch pair, for each unit

xc0 T0 VBC D0 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u  ; wide for a low VGS under VBC
xp0 OUTP SWP0 T0 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u  ; small gate load, 0.5 V above VDsat at full scale
xn0 OUTN SWN0 T0 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc1 T1 VBC D1 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp1 OUTP SWP1 T1 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn1 OUTN SWN1 T1 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc2 T2 VBC D2 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp2 OUTP SWP2 T2 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn2 OUTN SWN2 T2 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc3 T3 VBC D3 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp3 OUTP SWP3 T3 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn3 OUTN SWN3 T3 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc4 T4 VBC D4 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp4 OUTP SWP4 T4 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn4 OUTN SWN4 T4 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc5 T5 VBC D5 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp5 OUTP SWP5 T5 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn5 OUTN SWN5 T5 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc6 T6 VBC D6 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp6 OUTP SWP6 T6 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn6 OUTN SWN6 T6 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc7 T7 VBC D7 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp7 OUTP SWP7 T7 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn7 OUTN SWN7 T7 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc8 T8 VBC D8 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp8 OUTP SWP8 T8 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn8 OUTN SWN8 T8 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc9 T9 VBC D9 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp9 OUTP SWP9 T9 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn9 OUTN SWN9 T9 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc10 T10 VBC D10 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp10 OUTP SWP10 T10 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn10 OUTN SWN10 T10 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc11 T11 VBC D11 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp11 OUTP SWP11 T11 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn11 OUTN SWN11 T11 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc12 T12 VBC D12 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp12 OUTP SWP12 T12 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn12 OUTN SWN12 T12 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc13 T13 VBC D13 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp13 OUTP SWP13 T13 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn13 OUTN SWN13 T13 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc14 T14 VBC D14 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp14 OUTP SWP14 T14 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn14 OUTN SWN14 T14 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc15 T15 VBC D15 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp15 OUTP SWP15 T15 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn15 OUTN SWN15 T15 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc16 T16 VBC D16 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp16 OUTP SWP16 T16 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn16 OUTN SWN16 T16 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc17 T17 VBC D17 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp17 OUTP SWP17 T17 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn17 OUTN SWN17 T17 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc18 T18 VBC D18 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp18 OUTP SWP18 T18 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn18 OUTN SWN18 T18 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc19 T19 VBC D19 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp19 OUTP SWP19 T19 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn19 OUTN SWN19 T19 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc20 T20 VBC D20 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp20 OUTP SWP20 T20 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn20 OUTN SWN20 T20 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc21 T21 VBC D21 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp21 OUTP SWP21 T21 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn21 OUTN SWN21 T21 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc22 T22 VBC D22 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp22 OUTP SWP22 T22 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn22 OUTN SWN22 T22 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc23 T23 VBC D23 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp23 OUTP SWP23 T23 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn23 OUTN SWN23 T23 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc24 T24 VBC D24 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp24 OUTP SWP24 T24 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn24 OUTN SWN24 T24 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc25 T25 VBC D25 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp25 OUTP SWP25 T25 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn25 OUTN SWN25 T25 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc26 T26 VBC D26 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp26 OUTP SWP26 T26 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn26 OUTN SWN26 T26 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc27 T27 VBC D27 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp27 OUTP SWP27 T27 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn27 OUTN SWN27 T27 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc28 T28 VBC D28 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp28 OUTP SWP28 T28 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn28 OUTN SWN28 T28 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc29 T29 VBC D29 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp29 OUTP SWP29 T29 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn29 OUTN SWN29 T29 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc30 T30 VBC D30 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp30 OUTP SWP30 T30 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn30 OUTN SWN30 T30 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc31 T31 VBC D31 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp31 OUTP SWP31 T31 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn31 OUTN SWN31 T31 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc32 T32 VBC D32 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp32 OUTP SWP32 T32 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn32 OUTN SWN32 T32 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc33 T33 VBC D33 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp33 OUTP SWP33 T33 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn33 OUTN SWN33 T33 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc34 T34 VBC D34 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp34 OUTP SWP34 T34 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn34 OUTN SWN34 T34 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc35 T35 VBC D35 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp35 OUTP SWP35 T35 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn35 OUTN SWN35 T35 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc36 T36 VBC D36 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp36 OUTP SWP36 T36 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn36 OUTN SWN36 T36 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc37 T37 VBC D37 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp37 OUTP SWP37 T37 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn37 OUTN SWN37 T37 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc38 T38 VBC D38 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp38 OUTP SWP38 T38 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn38 OUTN SWN38 T38 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc39 T39 VBC D39 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp39 OUTP SWP39 T39 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn39 OUTN SWN39 T39 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc40 T40 VBC D40 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp40 OUTP SWP40 T40 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn40 OUTN SWN40 T40 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc41 T41 VBC D41 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp41 OUTP SWP41 T41 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn41 OUTN SWN41 T41 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc42 T42 VBC D42 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp42 OUTP SWP42 T42 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn42 OUTN SWN42 T42 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc43 T43 VBC D43 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp43 OUTP SWP43 T43 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn43 OUTN SWN43 T43 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc44 T44 VBC D44 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp44 OUTP SWP44 T44 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn44 OUTN SWN44 T44 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc45 T45 VBC D45 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp45 OUTP SWP45 T45 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn45 OUTN SWN45 T45 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc46 T46 VBC D46 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp46 OUTP SWP46 T46 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn46 OUTN SWN46 T46 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc47 T47 VBC D47 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp47 OUTP SWP47 T47 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn47 OUTN SWN47 T47 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc48 T48 VBC D48 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp48 OUTP SWP48 T48 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn48 OUTN SWN48 T48 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc49 T49 VBC D49 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp49 OUTP SWP49 T49 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn49 OUTN SWN49 T49 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc50 T50 VBC D50 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp50 OUTP SWP50 T50 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn50 OUTN SWN50 T50 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc51 T51 VBC D51 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp51 OUTP SWP51 T51 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn51 OUTN SWN51 T51 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc52 T52 VBC D52 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp52 OUTP SWP52 T52 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn52 OUTN SWN52 T52 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc53 T53 VBC D53 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp53 OUTP SWP53 T53 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn53 OUTN SWN53 T53 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc54 T54 VBC D54 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp54 OUTP SWP54 T54 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn54 OUTN SWN54 T54 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc55 T55 VBC D55 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp55 OUTP SWP55 T55 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn55 OUTN SWN55 T55 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc56 T56 VBC D56 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp56 OUTP SWP56 T56 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn56 OUTN SWN56 T56 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc57 T57 VBC D57 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp57 OUTP SWP57 T57 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn57 OUTN SWN57 T57 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc58 T58 VBC D58 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp58 OUTP SWP58 T58 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn58 OUTN SWN58 T58 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc59 T59 VBC D59 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp59 OUTP SWP59 T59 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn59 OUTN SWN59 T59 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc60 T60 VBC D60 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp60 OUTP SWP60 T60 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn60 OUTN SWN60 T60 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc61 T61 VBC D61 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp61 OUTP SWP61 T61 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn61 OUTN SWN61 T61 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

xc62 T62 VBC D62 AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xp62 OUTP SWP62 T62 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xn62 OUTN SWN62 T62 AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

.ends tarseq_msb_switches
