full scale, LSB weights and unit source margin
.include $ROOT/spice/tarseq_core.spice
.include $ROOT/benches/steering_static.inc

xload outp_l outn_l avdd 0 tarseq_load
vmp outp_l outp 0
vmn outn_l outn 0

* codes 0, 1, 2, 4, 8, 1008 and 1023 as the points 0 to 6 of one sweep
vpoint point 0 0
bcode code 0 v = pwl(v(point), 0, 0, 1, 1, 2, 2, 3, 4, 4, 8, 5, 1008, 6, 1023)

* VDsat reference
* The bench's own quarter sits at the array's VBN and mean drain voltage, so it
* carries a unit quarter's current. Only the steering core's nets are read,
* because the drawn source array has no device names of its own.
bref_gate ref_gate 0 v = v(xsteer.vbn)
bref_drain ref_drain 0 v = (
+ v(xsteer.d0) + v(xsteer.d1) + v(xsteer.d2) + v(xsteer.d3) + v(xsteer.d4) + v(xsteer.d5) + v(xsteer.d6) + v(xsteer.d7) +
+ v(xsteer.d8) + v(xsteer.d9) + v(xsteer.d10) + v(xsteer.d11) + v(xsteer.d12) + v(xsteer.d13) + v(xsteer.d14) + v(xsteer.d15) +
+ v(xsteer.d16) + v(xsteer.d17) + v(xsteer.d18) + v(xsteer.d19) + v(xsteer.d20) + v(xsteer.d21) + v(xsteer.d22) + v(xsteer.d23) +
+ v(xsteer.d24) + v(xsteer.d25) + v(xsteer.d26) + v(xsteer.d27) + v(xsteer.d28) + v(xsteer.d29) + v(xsteer.d30) + v(xsteer.d31) +
+ v(xsteer.d32) + v(xsteer.d33) + v(xsteer.d34) + v(xsteer.d35) + v(xsteer.d36) + v(xsteer.d37) + v(xsteer.d38) + v(xsteer.d39) +
+ v(xsteer.d40) + v(xsteer.d41) + v(xsteer.d42) + v(xsteer.d43) + v(xsteer.d44) + v(xsteer.d45) + v(xsteer.d46) + v(xsteer.d47) +
+ v(xsteer.d48) + v(xsteer.d49) + v(xsteer.d50) + v(xsteer.d51) + v(xsteer.d52) + v(xsteer.d53) + v(xsteer.d54) + v(xsteer.d55) +
+ v(xsteer.d56) + v(xsteer.d57) + v(xsteer.d58) + v(xsteer.d59) + v(xsteer.d60) + v(xsteer.d61) + v(xsteer.d62)
+ ) / 63
bref_source ref_source 0 v = v(xsteer.avss_array)
xref ref_drain ref_gate ref_source ref_source sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u  ; unit quarter

.control
set num_threads=1

save vmp#branch @n.xref.nsg13_hv_nmos[vdss] v(xsteer.avss_array)
let unit = 0
while unit < 63
  set u = "$&unit"
  save v(xsteer.d$u)
  let unit = unit + 1
end

dc vpoint 0 6 1
let iout = i(vmp)
let last = length(iout) - 1

* full scale
let full_scale_ma = (iout[last] - iout[0]) * 1024 / 1023 * 1e3

* LSB weights against the mean MSB unit, code 1008 less code 0
let unit_current = (iout[5] - iout[0]) / 63
let lsb_weight_error_pct = 0
let bit = 0
while bit < 4
  let weight = 2 ^ bit
  let error = abs((iout[bit + 1] - iout[0]) / (unit_current * weight / 16) - 1) * 100
  if error > lsb_weight_error_pct
    let lsb_weight_error_pct = error
  end
  let bit = bit + 1
end

* drop on the array's AVSS return at code 1023
let avss_drop_mv = v(xsteer.avss_array)[last] * 1e3

* unit source margin at code 1023, VDS of each unit less the reference's VDsat
* A unit whose drain cannot be read leaves the count short and fails the run.
let vdsat = @n.xref.nsg13_hv_nmos[vdss][last]
let source = v(xsteer.avss_array)[last]
let source_margin_v = -1
let units_read = 0
let worst = 1e3
let unit = 0
while unit < 63
  set u = "$&unit"
  let drain = -1e3
  let drain = v(xsteer.d$u)[last]
  if drain > -1e3
    let units_read = units_read + 1
    if drain - source - vdsat < worst
      let worst = drain - source - vdsat
    end
  end
  let unit = unit + 1
end
if units_read = 63
  let source_margin_v = worst
else
  echo "Error: only $&units_read of 63 unit drains were read"
end

print full_scale_ma lsb_weight_error_pct source_margin_v units_read avss_drop_mv
.endc
.end
