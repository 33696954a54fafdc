* A synthetic buffer with the kit's port order (VSS VDD A Y), made of two voltage-controlled
* switches: Y is tied to VDD (through 1 kohm) while A is above 0.45 V and to VSS while A is below
* 0.25 V (VDD - A above 0.45 V at a 0.7 V supply); between the two both are open, so no current
* ever flows from VDD to VSS through Y. CINT (1 fF) is the cell's internal load on Y; CA (0.7 fF)
* is the only load on A (a switch's control draws no current). RLEAK draws a steady 0.7 uA from
* VDD (0.49 uW), so that the energy of an edge is only right if that steady power is taken out.
.subckt SWBUF_SYNTH VSS VDD A Y
S1 VDD Y A VSS swup
S2 Y VSS VDD A swdn
CINT Y VSS 1f
CA A VSS 0.7f
RLEAK VDD VSS 1meg
.model swup sw vt=0.45 vh=0 ron=1k roff=1e12
.model swdn sw vt=0.45 vh=0 ron=1k roff=1e12
.ends
