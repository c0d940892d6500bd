* tarseq_lsb_array

.subckt tarseq_lsb_array SWP0 SWP1 SWP2 SWP3 SWN0 SWN1 SWN2 SWN3 OUTP OUTN VBN VBC AVSS

* Every source is a unit quarter, biased as in the MSB array, so that the
* weights do not depend on the narrow-width and length terms of the model.

* bits 0 and 1, one quarter split eight ways
* We do not stack quarters in series for the small bits. PSP takes the Coulomb
* scattering at each device's mean inversion charge, so the triode devices at the
* foot of a stack run fast and a four-stack carried 3 % too much at slow_cold.
* The quarter's 4 uA is divided instead between eight equal cascodes: two for
* bit 0, four for bit 1 and two spares.
xs01 D01 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u  ; unit quarter
xk0_0 T0 VBC D01 AVSS sg13_hv_nmos w=1u l=6.4u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u  ; unit cascode density at 0.5 uA, long for the split's matching
xk0_1 T0 VBC D01 AVSS sg13_hv_nmos w=1u l=6.4u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xk1_0 T1 VBC D01 AVSS sg13_hv_nmos w=1u l=6.4u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xk1_1 T1 VBC D01 AVSS sg13_hv_nmos w=1u l=6.4u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xk1_2 T1 VBC D01 AVSS sg13_hv_nmos w=1u l=6.4u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xk1_3 T1 VBC D01 AVSS sg13_hv_nmos w=1u l=6.4u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xkp TP VBC D01 AVSS sg13_hv_nmos w=1u l=6.4u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xkn TN VBC D01 AVSS sg13_hv_nmos w=1u l=6.4u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xp0 OUTP SWP0 T0 AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u  ; small, little charge to inject
xn0 OUTN SWN0 T0 AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
xp1 OUTP SWP1 T1 AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u  ; small, little charge to inject
xn1 OUTN SWN1 T1 AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u

* spare branches
* Each spare sends 0.5 uA into one output through a diode-connected copy of the
* switch, which holds its cascode's drain near T0 and T1. Wired straight to the
* outputs, the spares took 0.5 % from bits 0 and 1 through the cascodes' DIBL.
* Both outputs get the same constant 0.5 uA, so the differential transfer does
* not move.
xdp OUTP OUTP TP AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u  ; as the bit 0 switch
xdn OUTN OUTN TN AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u

* bit 2, 4 uA, one quarter
xs2_0 D2 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xc2 T2 VBC D2 AVSS sg13_hv_nmos w=0.75u l=0.6u ng=1 as=0.285p ad=0.285p ps=2.26u pd=2.26u  ; unit cascode density
xp2 OUTP SWP2 T2 AVSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.228p ad=0.228p ps=1.96u pd=1.96u  ; scaled with the current
xn2 OUTN SWN2 T2 AVSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.228p ad=0.228p ps=1.96u pd=1.96u

* bit 3, 8 uA, two quarters in parallel
xs3_0 D3 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xs3_1 D3 VBN AVSS AVSS sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xc3 T3 VBC D3 AVSS sg13_hv_nmos w=1.5u l=0.6u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u  ; half the unit cascode
xp3 OUTP SWP3 T3 AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u  ; scaled with the current
xn3 OUTN SWN3 T3 AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u

.ends tarseq_lsb_array
