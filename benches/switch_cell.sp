output resistance of one MSB switch cell at the full-scale output
.include $ROOT/spice/tarseq_bias.spice

vavdd avdd 0 {vdd}
iref avdd iref 64u
xbias iref vbn vbc avdd 0 tarseq_bias

* unit source of cell 0, the four quarters of the array's unit
xq0 d0 vbn 0 0 sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq1 d0 vbn 0 0 sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq2 d0 vbn 0 0 sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u
xq3 d0 vbn 0 0 sg13_hv_nmos w=1.35u l=3.93u ng=1 as=0.459p ad=0.459p ps=3.38u pd=3.38u

* The other 62 cells sink an ideal unit current each and are steered to OUTN, so
* OUTP sees only their switches that are off.
iu1 d1 0 16u
iu2 d2 0 16u
iu3 d3 0 16u
iu4 d4 0 16u
iu5 d5 0 16u
iu6 d6 0 16u
iu7 d7 0 16u
iu8 d8 0 16u
iu9 d9 0 16u
iu10 d10 0 16u
iu11 d11 0 16u
iu12 d12 0 16u
iu13 d13 0 16u
iu14 d14 0 16u
iu15 d15 0 16u
iu16 d16 0 16u
iu17 d17 0 16u
iu18 d18 0 16u
iu19 d19 0 16u
iu20 d20 0 16u
iu21 d21 0 16u
iu22 d22 0 16u
iu23 d23 0 16u
iu24 d24 0 16u
iu25 d25 0 16u
iu26 d26 0 16u
iu27 d27 0 16u
iu28 d28 0 16u
iu29 d29 0 16u
iu30 d30 0 16u
iu31 d31 0 16u
iu32 d32 0 16u
iu33 d33 0 16u
iu34 d34 0 16u
iu35 d35 0 16u
iu36 d36 0 16u
iu37 d37 0 16u
iu38 d38 0 16u
iu39 d39 0 16u
iu40 d40 0 16u
iu41 d41 0 16u
iu42 d42 0 16u
iu43 d43 0 16u
iu44 d44 0 16u
iu45 d45 0 16u
iu46 d46 0 16u
iu47 d47 0 16u
iu48 d48 0 16u
iu49 d49 0 16u
iu50 d50 0 16u
iu51 d51 0 16u
iu52 d52 0 16u
iu53 d53 0 16u
iu54 d54 0 16u
iu55 d55 0 16u
iu56 d56 0 16u
iu57 d57 0 16u
iu58 d58 0 16u
iu59 d59 0 16u
iu60 d60 0 16u
iu61 d61 0 16u
iu62 d62 0 16u

* cell 0 on towards OUTP
xswitches d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24
+ d25 d26 d27 d28 d29 d30 d31 d32 d33 d34 d35 d36 d37 d38 d39 d40 d41 d42 d43 d44 d45 d46 d47 d48
+ d49 d50 d51 d52 d53 d54 d55 d56 d57 d58 d59 d60 d61 d62 avdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 avdd avdd
+ avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd
+ avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd
+ avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd avdd
+ avdd avdd avdd outp outn vbc 0 tarseq_msb_switches

voutp outp 0 dc {vdd - 1.024m * 400} ac 1
voutn outn 0 {vdd}

.control
set num_threads=1
op
let cell_ua = -i(voutp) * 1e6
print cell_ua

* The admittance at 1 Hz is the conductance, the capacitances adding nothing
ac lin 1 1 1
let rout_mohm = 1e-6 / real(-i(voutp))
print rout_mohm
.endc
.end
