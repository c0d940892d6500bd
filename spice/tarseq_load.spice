* tarseq_load

.subckt tarseq_load OUTP OUTN AVDD AVSS
* Each load is two 2 um segments in parallel, interleaved with the other load's
* pair in the layout, so the pair keeps w=4u l=5.9u and 400 ohm.
xrp0 OUTP AVDD AVSS rppd w=2u l=5.9u b=0  ; 400 ohm at tt with both heads for the pair, 0.25 mA/um
xrp1 OUTP AVDD AVSS rppd w=2u l=5.9u b=0
xrn0 OUTN AVDD AVSS rppd w=2u l=5.9u b=0
xrn1 OUTN AVDD AVSS rppd w=2u l=5.9u b=0
xcp OUTP AVSS cap_cmim w=25.77u l=25.77u  ; 1 pF with the edge term
xcn OUTN AVSS cap_cmim w=25.77u l=25.77u
.ends tarseq_load
