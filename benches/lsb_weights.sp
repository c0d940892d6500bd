bit currents of the LSB array against their binary weights
* tarseq_bias is not a drawn cell of this configuration
.include $ROOT/spice/tarseq_bias.spice

vavdd avdd 0 {vdd}
iref avdd iref 64u
xbias iref vbn vbc avdd 0 tarseq_bias

* one bit on OUTP at a time, the rest on OUTN
.param on0=0 on1=0 on2=0 on3=0
vswp0 swp0 0 {vdd * on0}
vswp1 swp1 0 {vdd * on1}
vswp2 swp2 0 {vdd * on2}
vswp3 swp3 0 {vdd * on3}
vswn0 swn0 0 {vdd * (1 - on0)}
vswn1 swn1 0 {vdd * (1 - on1)}
vswn2 swn2 0 {vdd * (1 - on2)}
vswn3 swn3 0 {vdd * (1 - on3)}
xlsb swp0 swp1 swp2 swp3 swn0 swn1 swn2 swn3 outp outn vbn vbc 0 tarseq_lsb_array

* both outputs at the full-scale level, so that switching a bit moves no node
voutp outp 0 {vdd - 0.41}
voutn outn 0 {vdd - 0.41}

.control
set num_threads=1

* all off, then each bit alone on OUTP, in the plots op1 to op5
op
alterparam on0 = 1
reset
op
alterparam on0 = 0
alterparam on1 = 1
reset
op
alterparam on1 = 0
alterparam on2 = 1
reset
op
alterparam on2 = 0
alterparam on3 = 1
reset
op

* Each bit is the rise of the OUTP current over the all-off state, in which OUTP
* still takes its spare. A let that fails leaves its target as it was, so every
* reading starts at -1 A and the figure is written only when all five changed.
let worst_weight_error_lsb = 100
let read = 0
let outp = vector(5)
let value = -1
let value = -op1.voutp#branch
let outp[0] = value
let read = read + (value ne -1)
let value = -1
let value = -op2.voutp#branch
let outp[1] = value
let read = read + (value ne -1)
let value = -1
let value = -op3.voutp#branch
let outp[2] = value
let read = read + (value ne -1)
let value = -1
let value = -op4.voutp#branch
let outp[3] = value
let read = read + (value ne -1)
let value = -1
let value = -op5.voutp#branch
let outp[4] = value
let read = read + (value ne -1)

* a unit is four of the block's own mean quarter, bits 2 and 3 holding three
let bit_ua = (outp[1,4] - outp[0]) * 1e6
let quarter_ua = (bit_ua[2] + bit_ua[3]) / 3
let lsb_ua = quarter_ua / 4
let ideal_ua = lsb_ua * 2 ^ vector(4)
let error_lsb = (bit_ua - ideal_ua) / lsb_ua
if read = 5
  let worst_weight_error_lsb = vecmax(abs(error_lsb))
end
let bit0_error_lsb = error_lsb[0]
let bit1_error_lsb = error_lsb[1]
let bit2_error_lsb = error_lsb[2]
let bit3_error_lsb = error_lsb[3]
let spare_ua = outp[0] * 1e6
print worst_weight_error_lsb bit0_error_lsb bit1_error_lsb bit2_error_lsb bit3_error_lsb quarter_ua spare_ua read
.endc
.end
