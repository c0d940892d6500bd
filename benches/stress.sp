device stress of the driver and clock block

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}

* CLK at 100 MHz, 0.1 ns edges (10-90 %) behind 50 ohm
vclk clk_src 0 pulse(0 {dvdd} 5n 0.125n 0.125n 4.875n 10n)
rclk clk_src clk 50

* data
* D moves 0.21 ns after the falling CLK's midpoint with a 0.1 ns ramp behind 300 ohm, as
* the decoder's output flops do in the function bench. Two drivers hold their data, so
* their master tails turn off under an input gate that stays at DVDD.
vdata dsrc 0 pulse(0 {dvdd} 10.27n 0.1n 0.1n 9.9n 20n)
rtoggle dsrc dtoggle 300
rhigh dvdd dhigh 300
rlow 0 dlow 300

* clock block and the three drivers under test
xclock clk ck ckb avdd dvdd 0 0 tarseq_clock
xtoggle dtoggle ck ckb swptoggle swntoggle avdd dvdd 0 0 tarseq_driver
xhigh dhigh ck ckb swphigh swnhigh avdd dvdd 0 0 tarseq_driver
xlow dlow ck ckb swplow swnlow avdd dvdd 0 0 tarseq_driver

* switch pairs and cascodes as in tarseq_msb_switches, with the unit current
* VBC is fixed at 1.8 V, within 0.1 V of the bias cell's level at every corner.
vbc vbc 0 1.8
xptoggle outp swptoggle ttoggle 0 sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xntoggle outn swntoggle ttoggle 0 sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
cw_ttoggle ttoggle 0 3f
xctoggle ttoggle vbc utoggle 0 sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
iunittoggle utoggle 0 16u
xphigh outp swphigh thigh 0 sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xnhigh outn swnhigh thigh 0 sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
cw_thigh thigh 0 3f
xchigh thigh vbc uhigh 0 sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
iunithigh uhigh 0 16u
xplow outp swplow tlow 0 sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
xnlow outn swnlow tlow 0 sg13_hv_nmos w=1.5u l=0.45u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
cw_tlow tlow 0 3f
xclow tlow vbc ulow 0 sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
iunitlow ulow 0 16u

* outputs at mid-scale
voutp outp 0 {vdd-0.2}
voutn outn 0 {vdd-0.2}

* the other 64 retimers on CK and CKB
* They toggle with xtoggle, so their stress is its stress and they are not probed.
rload1 dsrc dload1 300
xload1 dload1 ck ckb swpload1 swnload1 avdd dvdd 0 0 tarseq_driver
rload2 dsrc dload2 300
xload2 dload2 ck ckb swpload2 swnload2 avdd dvdd 0 0 tarseq_driver
rload3 dsrc dload3 300
xload3 dload3 ck ckb swpload3 swnload3 avdd dvdd 0 0 tarseq_driver
rload4 dsrc dload4 300
xload4 dload4 ck ckb swpload4 swnload4 avdd dvdd 0 0 tarseq_driver
rload5 dsrc dload5 300
xload5 dload5 ck ckb swpload5 swnload5 avdd dvdd 0 0 tarseq_driver
rload6 dsrc dload6 300
xload6 dload6 ck ckb swpload6 swnload6 avdd dvdd 0 0 tarseq_driver
rload7 dsrc dload7 300
xload7 dload7 ck ckb swpload7 swnload7 avdd dvdd 0 0 tarseq_driver
rload8 dsrc dload8 300
xload8 dload8 ck ckb swpload8 swnload8 avdd dvdd 0 0 tarseq_driver
rload9 dsrc dload9 300
xload9 dload9 ck ckb swpload9 swnload9 avdd dvdd 0 0 tarseq_driver
rload10 dsrc dload10 300
xload10 dload10 ck ckb swpload10 swnload10 avdd dvdd 0 0 tarseq_driver
rload11 dsrc dload11 300
xload11 dload11 ck ckb swpload11 swnload11 avdd dvdd 0 0 tarseq_driver
rload12 dsrc dload12 300
xload12 dload12 ck ckb swpload12 swnload12 avdd dvdd 0 0 tarseq_driver
rload13 dsrc dload13 300
xload13 dload13 ck ckb swpload13 swnload13 avdd dvdd 0 0 tarseq_driver
rload14 dsrc dload14 300
xload14 dload14 ck ckb swpload14 swnload14 avdd dvdd 0 0 tarseq_driver
rload15 dsrc dload15 300
xload15 dload15 ck ckb swpload15 swnload15 avdd dvdd 0 0 tarseq_driver
rload16 dsrc dload16 300
xload16 dload16 ck ckb swpload16 swnload16 avdd dvdd 0 0 tarseq_driver
rload17 dsrc dload17 300
xload17 dload17 ck ckb swpload17 swnload17 avdd dvdd 0 0 tarseq_driver
rload18 dsrc dload18 300
xload18 dload18 ck ckb swpload18 swnload18 avdd dvdd 0 0 tarseq_driver
rload19 dsrc dload19 300
xload19 dload19 ck ckb swpload19 swnload19 avdd dvdd 0 0 tarseq_driver
rload20 dsrc dload20 300
xload20 dload20 ck ckb swpload20 swnload20 avdd dvdd 0 0 tarseq_driver
rload21 dsrc dload21 300
xload21 dload21 ck ckb swpload21 swnload21 avdd dvdd 0 0 tarseq_driver
rload22 dsrc dload22 300
xload22 dload22 ck ckb swpload22 swnload22 avdd dvdd 0 0 tarseq_driver
rload23 dsrc dload23 300
xload23 dload23 ck ckb swpload23 swnload23 avdd dvdd 0 0 tarseq_driver
rload24 dsrc dload24 300
xload24 dload24 ck ckb swpload24 swnload24 avdd dvdd 0 0 tarseq_driver
rload25 dsrc dload25 300
xload25 dload25 ck ckb swpload25 swnload25 avdd dvdd 0 0 tarseq_driver
rload26 dsrc dload26 300
xload26 dload26 ck ckb swpload26 swnload26 avdd dvdd 0 0 tarseq_driver
rload27 dsrc dload27 300
xload27 dload27 ck ckb swpload27 swnload27 avdd dvdd 0 0 tarseq_driver
rload28 dsrc dload28 300
xload28 dload28 ck ckb swpload28 swnload28 avdd dvdd 0 0 tarseq_driver
rload29 dsrc dload29 300
xload29 dload29 ck ckb swpload29 swnload29 avdd dvdd 0 0 tarseq_driver
rload30 dsrc dload30 300
xload30 dload30 ck ckb swpload30 swnload30 avdd dvdd 0 0 tarseq_driver
rload31 dsrc dload31 300
xload31 dload31 ck ckb swpload31 swnload31 avdd dvdd 0 0 tarseq_driver
rload32 dsrc dload32 300
xload32 dload32 ck ckb swpload32 swnload32 avdd dvdd 0 0 tarseq_driver
rload33 dsrc dload33 300
xload33 dload33 ck ckb swpload33 swnload33 avdd dvdd 0 0 tarseq_driver
rload34 dsrc dload34 300
xload34 dload34 ck ckb swpload34 swnload34 avdd dvdd 0 0 tarseq_driver
rload35 dsrc dload35 300
xload35 dload35 ck ckb swpload35 swnload35 avdd dvdd 0 0 tarseq_driver
rload36 dsrc dload36 300
xload36 dload36 ck ckb swpload36 swnload36 avdd dvdd 0 0 tarseq_driver
rload37 dsrc dload37 300
xload37 dload37 ck ckb swpload37 swnload37 avdd dvdd 0 0 tarseq_driver
rload38 dsrc dload38 300
xload38 dload38 ck ckb swpload38 swnload38 avdd dvdd 0 0 tarseq_driver
rload39 dsrc dload39 300
xload39 dload39 ck ckb swpload39 swnload39 avdd dvdd 0 0 tarseq_driver
rload40 dsrc dload40 300
xload40 dload40 ck ckb swpload40 swnload40 avdd dvdd 0 0 tarseq_driver
rload41 dsrc dload41 300
xload41 dload41 ck ckb swpload41 swnload41 avdd dvdd 0 0 tarseq_driver
rload42 dsrc dload42 300
xload42 dload42 ck ckb swpload42 swnload42 avdd dvdd 0 0 tarseq_driver
rload43 dsrc dload43 300
xload43 dload43 ck ckb swpload43 swnload43 avdd dvdd 0 0 tarseq_driver
rload44 dsrc dload44 300
xload44 dload44 ck ckb swpload44 swnload44 avdd dvdd 0 0 tarseq_driver
rload45 dsrc dload45 300
xload45 dload45 ck ckb swpload45 swnload45 avdd dvdd 0 0 tarseq_driver
rload46 dsrc dload46 300
xload46 dload46 ck ckb swpload46 swnload46 avdd dvdd 0 0 tarseq_driver
rload47 dsrc dload47 300
xload47 dload47 ck ckb swpload47 swnload47 avdd dvdd 0 0 tarseq_driver
rload48 dsrc dload48 300
xload48 dload48 ck ckb swpload48 swnload48 avdd dvdd 0 0 tarseq_driver
rload49 dsrc dload49 300
xload49 dload49 ck ckb swpload49 swnload49 avdd dvdd 0 0 tarseq_driver
rload50 dsrc dload50 300
xload50 dload50 ck ckb swpload50 swnload50 avdd dvdd 0 0 tarseq_driver
rload51 dsrc dload51 300
xload51 dload51 ck ckb swpload51 swnload51 avdd dvdd 0 0 tarseq_driver
rload52 dsrc dload52 300
xload52 dload52 ck ckb swpload52 swnload52 avdd dvdd 0 0 tarseq_driver
rload53 dsrc dload53 300
xload53 dload53 ck ckb swpload53 swnload53 avdd dvdd 0 0 tarseq_driver
rload54 dsrc dload54 300
xload54 dload54 ck ckb swpload54 swnload54 avdd dvdd 0 0 tarseq_driver
rload55 dsrc dload55 300
xload55 dload55 ck ckb swpload55 swnload55 avdd dvdd 0 0 tarseq_driver
rload56 dsrc dload56 300
xload56 dload56 ck ckb swpload56 swnload56 avdd dvdd 0 0 tarseq_driver
rload57 dsrc dload57 300
xload57 dload57 ck ckb swpload57 swnload57 avdd dvdd 0 0 tarseq_driver
rload58 dsrc dload58 300
xload58 dload58 ck ckb swpload58 swnload58 avdd dvdd 0 0 tarseq_driver
rload59 dsrc dload59 300
xload59 dload59 ck ckb swpload59 swnload59 avdd dvdd 0 0 tarseq_driver
rload60 dsrc dload60 300
xload60 dload60 ck ckb swpload60 swnload60 avdd dvdd 0 0 tarseq_driver
rload61 dsrc dload61 300
xload61 dload61 ck ckb swpload61 swnload61 avdd dvdd 0 0 tarseq_driver
rload62 dsrc dload62 300
xload62 dload62 ck ckb swpload62 swnload62 avdd dvdd 0 0 tarseq_driver
rload63 dsrc dload63 300
xload63 dload63 ck ckb swpload63 swnload63 avdd dvdd 0 0 tarseq_driver
rload64 dsrc dload64 300
xload64 dload64 ck ckb swpload64 swnload64 avdd dvdd 0 0 tarseq_driver

.control
set num_threads=1
save v(avdd) v(ck) v(ckb) v(clk) v(dhigh) v(dlow) v(dtoggle) v(dvdd) v(outn) v(outp) v(swnhigh)
+ v(swnlow) v(swntoggle) v(swphigh) v(swplow) v(swptoggle) v(thigh) v(tlow) v(ttoggle)
+ v(uhigh) v(ulow) v(utoggle) v(vbc) v(xclock.a1) v(xclock.a2) v(xclock.b0) v(xclock.b1)
+ v(xclock.b2) v(xclock.clkb) v(xclock.fn) v(xclock.fp) v(xclock.ln) v(xclock.lp) v(xhigh.db)
+ v(xhigh.fn) v(xhigh.fp) v(xhigh.mq) v(xhigh.mqb) v(xhigh.mtail) v(xhigh.sq) v(xhigh.sqb)
+ v(xhigh.stail) v(xlow.db) v(xlow.fn) v(xlow.fp) v(xlow.mq) v(xlow.mqb) v(xlow.mtail)
+ v(xlow.sq) v(xlow.sqb) v(xlow.stail) v(xtoggle.db) v(xtoggle.fn) v(xtoggle.fp) v(xtoggle.mq)
+ v(xtoggle.mqb) v(xtoggle.mtail) v(xtoggle.sq) v(xtoggle.sqb) v(xtoggle.stail)
* The figures are read from 15 ns: two CLK cycles, one period of the data, in which the
* toggling driver switches up at the rise at 15 ns and down at the rise at 25 ns.
tran 10p 35n 0 50p

define hi(w, x) (w + x + abs(w - x)) / 2
define lo(w, x) (w + x - abs(w - x)) / 2
define span(w, x, y, z) hi(hi(w, x), hi(y, z)) - lo(lo(w, x), lo(y, z))

* largest voltage between two terminals (d g s b) of each lv device
let lv = 0 * time
let lv = hi(lv, span(v(xclock.clkb), v(clk), v(dvdd), v(dvdd)))
let lv = hi(lv, span(v(xclock.clkb), v(clk), 0, 0))
let lv = hi(lv, span(v(xclock.fp), v(clk), 0, 0))
let lv = hi(lv, span(v(xclock.fn), v(xclock.clkb), 0, 0))

let lv = hi(lv, span(v(xtoggle.db), v(dtoggle), v(dvdd), v(dvdd)))
let lv = hi(lv, span(v(xtoggle.db), v(dtoggle), 0, 0))
let lv = hi(lv, span(v(xtoggle.fp), v(dtoggle), v(xtoggle.mtail), 0))
let lv = hi(lv, span(v(xtoggle.fn), v(xtoggle.db), v(xtoggle.mtail), 0))

let lv = hi(lv, span(v(xhigh.db), v(dhigh), v(dvdd), v(dvdd)))
let lv = hi(lv, span(v(xhigh.db), v(dhigh), 0, 0))
let lv = hi(lv, span(v(xhigh.fp), v(dhigh), v(xhigh.mtail), 0))
let lv = hi(lv, span(v(xhigh.fn), v(xhigh.db), v(xhigh.mtail), 0))

let lv = hi(lv, span(v(xlow.db), v(dlow), v(dvdd), v(dvdd)))
let lv = hi(lv, span(v(xlow.db), v(dlow), 0, 0))
let lv = hi(lv, span(v(xlow.fp), v(dlow), v(xlow.mtail), 0))
let lv = hi(lv, span(v(xlow.fn), v(xlow.db), v(xlow.mtail), 0))

* and of each hv device
let hv = 0 * time
let hv = hi(hv, span(v(xclock.ln), v(dvdd), v(xclock.fp), 0))
let hv = hi(hv, span(v(xclock.lp), v(dvdd), v(xclock.fn), 0))
let hv = hi(hv, span(v(xclock.lp), v(xclock.ln), v(avdd), v(avdd)))
let hv = hi(hv, span(v(xclock.ln), v(xclock.lp), v(avdd), v(avdd)))
let hv = hi(hv, span(v(xclock.a1), v(xclock.ln), v(avdd), v(avdd)))
let hv = hi(hv, span(v(xclock.a1), v(xclock.ln), 0, 0))
let hv = hi(hv, span(v(xclock.a2), v(xclock.a1), v(avdd), v(avdd)))
let hv = hi(hv, span(v(xclock.a2), v(xclock.a1), 0, 0))
let hv = hi(hv, span(v(ck), v(xclock.a2), v(avdd), v(avdd)))
let hv = hi(hv, span(v(ck), v(xclock.a2), 0, 0))
let hv = hi(hv, span(v(xclock.b0), v(xclock.ln), v(avdd), v(avdd)))
let hv = hi(hv, span(v(xclock.b0), v(xclock.ln), 0, 0))
let hv = hi(hv, span(v(xclock.b1), v(xclock.b0), v(avdd), v(avdd)))
let hv = hi(hv, span(v(xclock.b1), v(xclock.b0), 0, 0))
let hv = hi(hv, span(v(xclock.b2), v(xclock.b1), v(avdd), v(avdd)))
let hv = hi(hv, span(v(xclock.b2), v(xclock.b1), 0, 0))
let hv = hi(hv, span(v(ckb), v(xclock.b2), v(avdd), v(avdd)))
let hv = hi(hv, span(v(ckb), v(xclock.b2), 0, 0))

let hv = hi(hv, span(v(xtoggle.mqb), v(dvdd), v(xtoggle.fp), 0))
let hv = hi(hv, span(v(xtoggle.mq), v(dvdd), v(xtoggle.fn), 0))
let hv = hi(hv, span(v(xtoggle.mtail), v(ckb), 0, 0))
let hv = hi(hv, span(v(xtoggle.mq), v(xtoggle.mqb), v(avdd), v(avdd)))
let hv = hi(hv, span(v(xtoggle.mq), v(xtoggle.mqb), 0, 0))
let hv = hi(hv, span(v(xtoggle.mqb), v(xtoggle.mq), v(avdd), v(avdd)))
let hv = hi(hv, span(v(xtoggle.mqb), v(xtoggle.mq), 0, 0))
let hv = hi(hv, span(v(xtoggle.stail), v(ck), 0, 0))
let hv = hi(hv, span(v(xtoggle.sqb), v(xtoggle.mq), v(xtoggle.stail), 0))
let hv = hi(hv, span(v(xtoggle.sq), v(xtoggle.mqb), v(xtoggle.stail), 0))
let hv = hi(hv, span(v(xtoggle.sq), v(xtoggle.sqb), v(avdd), v(avdd)))
let hv = hi(hv, span(v(xtoggle.sq), v(xtoggle.sqb), 0, 0))
let hv = hi(hv, span(v(xtoggle.sqb), v(xtoggle.sq), v(avdd), v(avdd)))
let hv = hi(hv, span(v(xtoggle.sqb), v(xtoggle.sq), 0, 0))
let hv = hi(hv, span(v(swptoggle), v(xtoggle.sqb), v(avdd), v(avdd)))
let hv = hi(hv, span(v(swptoggle), v(xtoggle.sqb), 0, 0))
let hv = hi(hv, span(v(swntoggle), v(xtoggle.sq), v(avdd), v(avdd)))
let hv = hi(hv, span(v(swntoggle), v(xtoggle.sq), 0, 0))

let hv = hi(hv, span(v(xhigh.mqb), v(dvdd), v(xhigh.fp), 0))
let hv = hi(hv, span(v(xhigh.mq), v(dvdd), v(xhigh.fn), 0))
let hv = hi(hv, span(v(xhigh.mtail), v(ckb), 0, 0))
let hv = hi(hv, span(v(xhigh.mq), v(xhigh.mqb), v(avdd), v(avdd)))
let hv = hi(hv, span(v(xhigh.mq), v(xhigh.mqb), 0, 0))
let hv = hi(hv, span(v(xhigh.mqb), v(xhigh.mq), v(avdd), v(avdd)))
let hv = hi(hv, span(v(xhigh.mqb), v(xhigh.mq), 0, 0))
let hv = hi(hv, span(v(xhigh.stail), v(ck), 0, 0))
let hv = hi(hv, span(v(xhigh.sqb), v(xhigh.mq), v(xhigh.stail), 0))
let hv = hi(hv, span(v(xhigh.sq), v(xhigh.mqb), v(xhigh.stail), 0))
let hv = hi(hv, span(v(xhigh.sq), v(xhigh.sqb), v(avdd), v(avdd)))
let hv = hi(hv, span(v(xhigh.sq), v(xhigh.sqb), 0, 0))
let hv = hi(hv, span(v(xhigh.sqb), v(xhigh.sq), v(avdd), v(avdd)))
let hv = hi(hv, span(v(xhigh.sqb), v(xhigh.sq), 0, 0))
let hv = hi(hv, span(v(swphigh), v(xhigh.sqb), v(avdd), v(avdd)))
let hv = hi(hv, span(v(swphigh), v(xhigh.sqb), 0, 0))
let hv = hi(hv, span(v(swnhigh), v(xhigh.sq), v(avdd), v(avdd)))
let hv = hi(hv, span(v(swnhigh), v(xhigh.sq), 0, 0))

let hv = hi(hv, span(v(xlow.mqb), v(dvdd), v(xlow.fp), 0))
let hv = hi(hv, span(v(xlow.mq), v(dvdd), v(xlow.fn), 0))
let hv = hi(hv, span(v(xlow.mtail), v(ckb), 0, 0))
let hv = hi(hv, span(v(xlow.mq), v(xlow.mqb), v(avdd), v(avdd)))
let hv = hi(hv, span(v(xlow.mq), v(xlow.mqb), 0, 0))
let hv = hi(hv, span(v(xlow.mqb), v(xlow.mq), v(avdd), v(avdd)))
let hv = hi(hv, span(v(xlow.mqb), v(xlow.mq), 0, 0))
let hv = hi(hv, span(v(xlow.stail), v(ck), 0, 0))
let hv = hi(hv, span(v(xlow.sqb), v(xlow.mq), v(xlow.stail), 0))
let hv = hi(hv, span(v(xlow.sq), v(xlow.mqb), v(xlow.stail), 0))
let hv = hi(hv, span(v(xlow.sq), v(xlow.sqb), v(avdd), v(avdd)))
let hv = hi(hv, span(v(xlow.sq), v(xlow.sqb), 0, 0))
let hv = hi(hv, span(v(xlow.sqb), v(xlow.sq), v(avdd), v(avdd)))
let hv = hi(hv, span(v(xlow.sqb), v(xlow.sq), 0, 0))
let hv = hi(hv, span(v(swplow), v(xlow.sqb), v(avdd), v(avdd)))
let hv = hi(hv, span(v(swplow), v(xlow.sqb), 0, 0))
let hv = hi(hv, span(v(swnlow), v(xlow.sq), v(avdd), v(avdd)))
let hv = hi(hv, span(v(swnlow), v(xlow.sq), 0, 0))

let hv = hi(hv, span(v(outp), v(swptoggle), v(ttoggle), 0))
let hv = hi(hv, span(v(outn), v(swntoggle), v(ttoggle), 0))
let hv = hi(hv, span(v(ttoggle), v(vbc), v(utoggle), 0))

let hv = hi(hv, span(v(outp), v(swphigh), v(thigh), 0))
let hv = hi(hv, span(v(outn), v(swnhigh), v(thigh), 0))
let hv = hi(hv, span(v(thigh), v(vbc), v(uhigh), 0))

let hv = hi(hv, span(v(outp), v(swplow), v(tlow), 0))
let hv = hi(hv, span(v(outn), v(swnlow), v(tlow), 0))
let hv = hi(hv, span(v(tlow), v(vbc), v(ulow), 0))

* settled means the last 100 ps before each CLK edge, from the second cycle on
let after = time ge 15n
let phase = time / 5n - floor(time / 5n)
let settled = after * (phase ge 0.98)
let lv_settled = vecmax(lv * settled)
let lv_peak = vecmax(lv * after)
let hv_settled = vecmax(hv * settled)

* time above 1.32 V in the 20 ns from 15 ns, each crossing interpolated
let count = length(time)
let last = count - 1
let before = count - 2
let step = time[1,last] - time[0,before]
let start = lv[0,before] - 1.32
let end = lv[1,last] - 1.32
let part = hi(lo(hi(start, end) / (abs(end - start) + 1e-15), 1), 0)
let above = mean(step * part * after[0,before]) * length(part)

* level shifting, from each CLK fall to the toggling driver's master written
* The later of MQ and MQB crossing AVDD/2 marks the write. Its margin is taken to the
* next CLK rise, 5 ns on, although the master stays open until CK rises after it.
let dvdd_half = v(dvdd)[0] / 2
let avdd_half = v(avdd)[0] / 2
meas tran clk_fall_low when v(clk)=$&dvdd_half fall=1 td=19n
meas tran mq_low when v(xtoggle.mq)=$&avdd_half cross=1 td=19n
meas tran mqb_low when v(xtoggle.mqb)=$&avdd_half cross=1 td=19n
meas tran clk_fall_high when v(clk)=$&dvdd_half fall=1 td=29n
meas tran mq_high when v(xtoggle.mq)=$&avdd_half cross=1 td=29n
meas tran mqb_high when v(xtoggle.mqb)=$&avdd_half cross=1 td=29n
let shift = hi(hi(mq_low, mqb_low) - clk_fall_low, hi(mq_high, mqb_high) - clk_fall_high)

* Voltages are read to 0.1 mV, about what reltol 1e-4 resolves at 1.32 V. At fast_hot a
* settled terminal sits on DVDD, so microvolts of integration error would decide the row.
let lv_settled_v = floor(lv_settled * 1e4 + 0.5) / 1e4
let lv_peak_v = floor(lv_peak * 1e4 + 0.5) / 1e4
let hv_settled_v = floor(hv_settled * 1e4 + 0.5) / 1e4
let lv_time_above_ns = floor(above * 1e12 + 0.5) / 1e3
let shift_delay_ns = floor(shift * 1e12 + 0.5) / 1e3
let shift_margin_ns = floor((5n - shift) * 1e12 + 0.5) / 1e3
echo "lv_settled_v = $&lv_settled_v"
echo "lv_peak_v = $&lv_peak_v"
echo "lv_time_above_ns = $&lv_time_above_ns"
echo "hv_settled_v = $&hv_settled_v"
echo "shift_delay_ns = $&shift_delay_ns"
echo "shift_margin_ns = $&shift_margin_ns"
.endc
.end
