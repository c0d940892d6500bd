output resistance of OUTP at full scale
* OUTP's load is left out, so only the converter's own conductance is measured
.include $ROOT/spice/tarseq_core.spice
.include $ROOT/benches/steering_static.inc

xload outp_open outn_l avdd 0 tarseq_load
vmn outn_l outn 0

* OUTP held at its full-scale level on the 400 ohm load, stepped by 10 mV
vforce outp_f 0 {vdd - 1.024m * 400}
vstep outp_s outp_f 0
vpin outp_s outp 0

* full-scale code
vcode code 0 1023

.control
set num_threads=1
dc vstep 0 0.01 0.01
let ipin = i(vpin)
let rout_mohm = 0.01 / (ipin[1] - ipin[0]) / 1e6
print rout_mohm
.endc
.end
