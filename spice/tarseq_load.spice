* tarseq_load

.subckt tarseq_load OUTP OUTN AVDD AVSS
xrp OUTP AVDD AVSS rppd w=4u l=5.9u b=0  ; 400 ohm at tt with both heads, 0.25 mA/um
xrn OUTN AVDD AVSS rppd w=4u l=5.9u b=0
xcp OUTP AVSS cap_cmim w=25.77u l=25.77u  ; 1 pF with the edge term
xcn OUTN AVSS cap_cmim w=25.77u l=25.77u
.ends tarseq_load
