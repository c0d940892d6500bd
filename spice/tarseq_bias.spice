* tarseq_bias

.subckt tarseq_bias IREF VBN VBC AVDD AVSS

* replica of four units, diode-connected through its cascode
xr0 REPLICA IREF AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u  ; unit quarter, so VBN holds 16 uA a unit
xr1 REPLICA IREF AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xr2 REPLICA IREF AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xr3 REPLICA IREF AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xr4 REPLICA IREF AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xr5 REPLICA IREF AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xr6 REPLICA IREF AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xr7 REPLICA IREF AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xr8 REPLICA IREF AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xr9 REPLICA IREF AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xr10 REPLICA IREF AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xr11 REPLICA IREF AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xr12 REPLICA IREF AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xr13 REPLICA IREF AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xr14 REPLICA IREF AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xr15 REPLICA IREF AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xrc0 IREF VBC REPLICA AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u  ; unit cascode
xrc1 IREF VBC REPLICA AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xrc2 IREF VBC REPLICA AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
xrc3 IREF VBC REPLICA AVSS sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u

* VBN line
* The gates of the replica stay on IREF, so the array line hangs off it through a
* resistor and the replica loop sees none of the decoupling.
xrf IREF VBN AVSS rppd w=2u l=2u b=0  ; about 300 ohm, separates the two nets
xcn VBN AVSS cap_cmim w=36.5u l=36.5u  ; 2 pF

* cascode branch, one unit of current mirrored up
xg0 MIRROR VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u  ; unit quarter, 16 uA
xg1 MIRROR VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xg2 MIRROR VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xg3 MIRROR VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xpd MIRROR MIRROR AVDD AVDD sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u  ; 1:1, long for low gds
xpm VBC MIRROR AVDD AVDD sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u

* VBC diode
* A sixth of the unit W/L rather than a quarter, because the cascode source sits
* near 0.8 V and its body effect would otherwise leave the unit source only 0.2 V
* above VDsat at slow_cold.
xbc VBC VBC AVSS AVSS sg13_hv_nmos w=1.35u l=5.89u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u  ; 0.4 V above VDsat at every corner
xcc VBC AVSS cap_cmim w=36.5u l=36.5u  ; 2 pF

.ends tarseq_bias
