unit current set by the drawn bias

vavdd avdd 0 {vdd}
iref avdd iref 64u
xbias iref vbn vbc avdd 0 tarseq_bias

* One MSB unit as the schematic has it, its drain held at the full-scale output level
xq0 source vbn 0 0 sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq1 source vbn 0 0 sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq2 source vbn 0 0 sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq3 source vbn 0 0 sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xcascode drain vbc source 0 sg13_hv_nmos w=3u l=0.6u ng=1 as=1.14p ad=1.14p ps=6.76u pd=6.76u
vdrain drain 0 {vdd - 1.024m * 400}

.control
set num_threads=1
op
let unit_ua = -i(vdrain) * 1e6
let unit_error_pct = 100 * abs(unit_ua - 16) / 16
print unit_ua unit_error_pct v(vbn) v(vbc)
.endc
.end
