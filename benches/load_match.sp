mismatch of the two output loads at full-scale current

vavdd avdd 0 {vdd}
xload outp outn avdd 0 tarseq_load

* Full scale through each load at once, as the DAC sinks it at code 1023 and 0
ip outp 0 1.024m
in outn 0 1.024m

.control
set num_threads=1
op
let r_outp = (v(avdd) - v(outp)) / 1.024m
let r_outn = (v(avdd) - v(outn)) / 1.024m
let load_mismatch_pct = 100 * abs(r_outp - r_outn) / ((r_outp + r_outn) / 2)
print r_outp r_outn load_mismatch_pct
.endc
.end
