unit currents of the MSB source array
* tarseq_bias and tarseq_msb_switches are not drawn cells of this configuration
.include $ROOT/spice/tarseq_bias.spice
.include $ROOT/spice/tarseq_msb_switches.spice

vavdd avdd 0 {vdd}
iref avdd iref 64u
xbias iref vbn vbc avdd 0 tarseq_bias

* each unit's current read at its port
xsources s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23
+ s24 s25 s26 s27 s28 s29 s30 s31 s32 s33 s34 s35 s36 s37 s38 s39 s40 s41 s42 s43 s44 s45 s46 s47
+ s48 s49 s50 s51 s52 s53 s54 s55 s56 s57 s58 s59 s60 s61 s62 vbn 0 tarseq_msb_sources
vu0 d0 s0 0
vu1 d1 s1 0
vu2 d2 s2 0
vu3 d3 s3 0
vu4 d4 s4 0
vu5 d5 s5 0
vu6 d6 s6 0
vu7 d7 s7 0
vu8 d8 s8 0
vu9 d9 s9 0
vu10 d10 s10 0
vu11 d11 s11 0
vu12 d12 s12 0
vu13 d13 s13 0
vu14 d14 s14 0
vu15 d15 s15 0
vu16 d16 s16 0
vu17 d17 s17 0
vu18 d18 s18 0
vu19 d19 s19 0
vu20 d20 s20 0
vu21 d21 s21 0
vu22 d22 s22 0
vu23 d23 s23 0
vu24 d24 s24 0
vu25 d25 s25 0
vu26 d26 s26 0
vu27 d27 s27 0
vu28 d28 s28 0
vu29 d29 s29 0
vu30 d30 s30 0
vu31 d31 s31 0
vu32 d32 s32 0
vu33 d33 s33 0
vu34 d34 s34 0
vu35 d35 s35 0
vu36 d36 s36 0
vu37 d37 s37 0
vu38 d38 s38 0
vu39 d39 s39 0
vu40 d40 s40 0
vu41 d41 s41 0
vu42 d42 s42 0
vu43 d43 s43 0
vu44 d44 s44 0
vu45 d45 s45 0
vu46 d46 s46 0
vu47 d47 s47 0
vu48 d48 s48 0
vu49 d49 s49 0
vu50 d50 s50 0
vu51 d51 s51 0
vu52 d52 s52 0
vu53 d53 s53 0
vu54 d54 s54 0
vu55 d55 s55 0
vu56 d56 s56 0
vu57 d57 s57 0
vu58 d58 s58 0
vu59 d59 s59 0
vu60 d60 s60 0
vu61 d61 s61 0
vu62 d62 s62 0

* every switch on towards OUTP, held at its full-scale level
xswitches d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23
+ d24 d25 d26 d27 d28 d29 d30 d31 d32 d33 d34 d35 d36 d37 d38 d39 d40 d41 d42 d43 d44 d45 d46 d47
+ d48 d49 d50 d51 d52 d53 d54 d55 d56 d57 d58 d59 d60 d61 d62 avdd avdd avdd avdd avdd avdd avdd
+ avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd
+ avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd
+ avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 outp outn vbc 0 tarseq_msb_switches
voutp outp 0 {vdd - 1.024m * 400}
voutn outn 0 {vdd}

.control
set num_threads=1
op

* The figure starts failing and is written only when all 63 units were read
* A let that fails leaves its target as it was, so each reading starts at -1 A and
* counts only if it changed.
let worst_unit_error_lsb = 100
let read = 0
let current = vector(63)
set tail = "#branch"
let unit = 0
while unit < 63
  set u = "$&unit"
  set name = "vu$u$tail"
  let value = -1
  let value = $name
  let current[unit] = value
  if value ne -1
    let read = read + 1
  end
  let unit = unit + 1
end
let unit_lsb = mean(current) / 16
if read = 63
  let worst_unit_error_lsb = vecmax(abs(current - mean(current))) / unit_lsb
end
let unit_mean_ua = mean(current) * 1e6
print worst_unit_error_lsb unit_mean_ua read
.endc
.end
