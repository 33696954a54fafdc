* The synthetic switch buffer of swbuf.sp with two known static paths, for leakage: RVDD (10 Mohm)
* from VDD to VSS and RIN (1 Mohm) from A to VSS, so that the input source delivers power whenever
* A is high. The switches' open resistance (1e12 ohm) adds under 1 pW.
.subckt SWBUF_LEAKY VSS VDD A Y
S1 VDD Y A VSS swup
S2 Y VSS VDD A swdn
RVDD VDD VSS 10meg
RIN A VSS 1meg
.model swup sw vt=0.45 vh=0 ron=1k roff=1e12
.model swdn sw vt=0.45 vh=0 ron=1k roff=1e12
.ends
