* tarseq_clock
.subckt tarseq_clock CLK CK CKB AVDD DVDD AVSS DVSS

* clock complement
xmdp CLKB CLK DVDD DVDD sg13_lv_pmos w=6u l=0.13u ng=1 as=2.28p ad=2.28p ps=12.76u pd=12.76u ; drives the 12u lv gate
xmdn CLKB CLK DVSS AVSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u ; drives the 12u lv gate

* level shifter
* Only the falling edge of LN is timed, so the pull-ups are kept weak and the
* cascodes win quickly even with DVDD of gate drive at slow_cold. The slow rise
* of LN delays the CK fall, which the retimers do not need early.
xmip FP CLK DVSS AVSS sg13_lv_nmos w=12u l=0.13u ng=1 as=4.56p ad=4.56p ps=24.76u pd=24.76u ; matched to the cascode
xmin FN CLKB DVSS AVSS sg13_lv_nmos w=12u l=0.13u ng=1 as=4.56p ad=4.56p ps=24.76u pd=24.76u ; matched to the cascode
xmcp LN DVDD FP AVSS sg13_hv_nmos w=30u l=0.45u ng=1 as=11.4p ad=11.4p ps=60.76u pd=60.76u ; 1 mA at slow_cold
xmcn LP DVDD FN AVSS sg13_hv_nmos w=30u l=0.45u ng=1 as=11.4p ad=11.4p ps=60.76u pd=60.76u ; 1 mA at slow_cold
xmlp LP LN AVDD AVDD sg13_hv_pmos w=0.8u l=0.45u ng=1 as=0.304p ad=0.304p ps=2.36u pd=2.36u ; weak, short fight
xmln LN LP AVDD AVDD sg13_hv_pmos w=0.8u l=0.45u ng=1 as=0.304p ad=0.304p ps=2.36u pd=2.36u ; weak, short fight

* CK, three stages from LN
xma1p A1 LN AVDD AVDD sg13_hv_pmos w=6u l=0.45u ng=1 as=2.28p ad=2.28p ps=12.76u pd=12.76u ; fanout about 3
xma1n A1 LN DVSS AVSS sg13_hv_nmos w=2.4u l=0.45u ng=1 as=0.912p ad=0.912p ps=5.56u pd=5.56u ; fanout about 3
xma2p A2 A1 AVDD AVDD sg13_hv_pmos w=18u l=0.45u ng=1 as=6.84p ad=6.84p ps=36.76u pd=36.76u ; fanout about 3
xma2n A2 A1 DVSS AVSS sg13_hv_nmos w=7u l=0.45u ng=1 as=2.66p ad=2.66p ps=14.76u pd=14.76u ; fanout about 3
xma3p CK A2 AVDD AVDD sg13_hv_pmos w=54u l=0.45u ng=1 as=20.52p ad=20.52p ps=108.76u pd=108.76u ; 0.6 pF trunk, 250 ps edge
xma3n CK A2 DVSS AVSS sg13_hv_nmos w=22u l=0.45u ng=1 as=8.36p ad=8.36p ps=44.76u pd=44.76u ; 0.6 pF trunk, 200 ps edge

* CKB, four stages from LN
* CKB is taken from the same edge as CK through one extra stage. CKB then
* falls just after CK rises and rises just after CK falls, so CK and CKB are
* both high only at the rising edge (about 0.3 ns), where the master holds still.
* The last pull-down is weak and long, so CKB falls in about 0.5 ns. A 0.2 ns
* fall drew the master tails' gate charge out of MTAIL and took it 70 mV below
* AVSS at fast_hot, under lv input gates at DVDD.
xmb0p B0 LN AVDD AVDD sg13_hv_pmos w=3u l=0.45u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u ; one stage of delay
xmb0n B0 LN DVSS AVSS sg13_hv_nmos w=1.2u l=0.45u ng=1 as=0.456p ad=0.456p ps=3.16u pd=3.16u ; one stage of delay
xmb1p B1 B0 AVDD AVDD sg13_hv_pmos w=6u l=0.45u ng=1 as=2.28p ad=2.28p ps=12.76u pd=12.76u ; as in the CK chain
xmb1n B1 B0 DVSS AVSS sg13_hv_nmos w=2.4u l=0.45u ng=1 as=0.912p ad=0.912p ps=5.56u pd=5.56u ; as in the CK chain
xmb2p B2 B1 AVDD AVDD sg13_hv_pmos w=18u l=0.45u ng=1 as=6.84p ad=6.84p ps=36.76u pd=36.76u ; as in the CK chain
xmb2n B2 B1 DVSS AVSS sg13_hv_nmos w=7u l=0.45u ng=1 as=2.66p ad=2.66p ps=14.76u pd=14.76u ; as in the CK chain
xmb3p CKB B2 AVDD AVDD sg13_hv_pmos w=54u l=0.45u ng=1 as=20.52p ad=20.52p ps=108.76u pd=108.76u ; as in the CK chain
xmb3n CKB B2 DVSS AVSS sg13_hv_nmos w=11u l=0.9u ng=1 as=4.18p ad=4.18p ps=22.76u pd=22.76u ; slow fall, gate area as in the CK chain

* wire estimates
cw_clkb CLKB AVSS 3f
cw_lp LP AVSS 3f
cw_ln LN AVSS 3f
cw_a1 A1 AVSS 3f
cw_a2 A2 AVSS 5f
cw_b0 B0 AVSS 3f
cw_b1 B1 AVSS 3f
cw_b2 B2 AVSS 5f
cw_ck CK AVSS 300f
cw_ckb CKB AVSS 300f
.ends
