* tarseq_driver
.subckt tarseq_driver D CK CKB SWP SWN AVDD DVDD AVSS DVSS

* data complement
xmdp DB D DVDD DVDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.228p ad=0.228p ps=1.96u pd=1.96u ; drives one lv gate
xmdn DB D DVSS AVSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.114p ad=0.114p ps=1.36u pd=1.36u ; drives one lv gate

* level-shifting master, open while CK is low
* The lv pair writes the latch only through the hv cascodes, whose gates at
* DVDD keep the lv drains below DVDD. The latch pull-ups are long and narrow
* because the cascodes have only DVDD of gate drive at slow_cold.
xmip FP D MTAIL AVSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u ; not the limit, cascode is
xmin FN DB MTAIL AVSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u ; not the limit, cascode is
xmcp MQB DVDD FP AVSS sg13_hv_nmos w=2.5u l=0.45u ng=1 as=0.95p ad=0.95p ps=5.76u pd=5.76u ; beats pull-up at slow_cold
xmcn MQ DVDD FN AVSS sg13_hv_nmos w=2.5u l=0.45u ng=1 as=0.95p ad=0.95p ps=5.76u pd=5.76u ; beats pull-up at slow_cold
xmmt MTAIL CKB DVSS AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u ; full gate drive, same load as CK
xmqp MQ MQB AVDD AVDD sg13_hv_pmos w=0.3u l=1u ng=1 as=0.114p ad=0.114p ps=1.36u pd=1.36u ; weak, loses to the cascodes
xmqn MQ MQB DVSS AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.114p ad=0.114p ps=1.36u pd=1.36u ; minimum keeper
xmbp MQB MQ AVDD AVDD sg13_hv_pmos w=0.3u l=1u ng=1 as=0.114p ad=0.114p ps=1.36u pd=1.36u ; weak, loses to the cascodes
xmbn MQB MQ DVSS AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.114p ad=0.114p ps=1.36u pd=1.36u ; minimum keeper

* slave, open while CK is high
xmst STAIL CK DVSS AVSS sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u ; shared by both sides
xmsp SQB MQ STAIL AVSS sg13_hv_nmos w=0.8u l=0.45u ng=1 as=0.304p ad=0.304p ps=2.36u pd=2.36u ; fast fall of SQB
xmsn SQ MQB STAIL AVSS sg13_hv_nmos w=0.8u l=0.45u ng=1 as=0.304p ad=0.304p ps=2.36u pd=2.36u ; fast fall of SQ
xmsqp SQ SQB AVDD AVDD sg13_hv_pmos w=0.4u l=0.45u ng=1 as=0.152p ad=0.152p ps=1.56u pd=1.56u ; sets the late rise
xmsqn SQ SQB DVSS AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.114p ad=0.114p ps=1.36u pd=1.36u ; minimum keeper
xmsbp SQB SQ AVDD AVDD sg13_hv_pmos w=0.4u l=0.45u ng=1 as=0.152p ad=0.152p ps=1.56u pd=1.56u ; sets the late rise
xmsbn SQB SQ DVSS AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.114p ad=0.114p ps=1.36u pd=1.36u ; minimum keeper

* switch gate drivers
* The slave pulls one node down hard and lets the other rise through a weak
* pull-up, so the rising gate leads and the falling gate trails. The skewed
* inverters add to that, and the pair crosses near 80 % of AVDD, which keeps
* one NMOS switch on through every transition.
xmpp SWP SQB AVDD AVDD sg13_hv_pmos w=1.2u l=0.45u ng=1 as=0.456p ad=0.456p ps=3.16u pd=3.16u ; fast rise into 25 fF
xmpn SWP SQB DVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u ; slow fall, high crossing
xmnp SWN SQ AVDD AVDD sg13_hv_pmos w=1.2u l=0.45u ng=1 as=0.456p ad=0.456p ps=3.16u pd=3.16u ; fast rise into 25 fF
xmnn SWN SQ DVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u ; slow fall, high crossing

* wire estimates
cw_db DB AVSS 2f
cw_mq MQ AVSS 2f
cw_mqb MQB AVSS 2f
cw_sq SQ AVSS 2f
cw_sqb SQB AVSS 2f
cw_swp SWP AVSS 10f
cw_swn SWN AVSS 10f
.ends
