.subckt wairx_buf VSS INP INN OUTP OUTN VBN
+ wouter=100u ngouter=20 louter=0.13u winner=130u nginner=26 linner=0.2u wtail=400u ngtail=80

* MIDPOINT
* The inner gates sit at the input common mode, so each pair sees half of the differential input.
XRMP INP MID VSS rppd w=0.5u l=10u ; 5 kohm, 2% load on gain4
XRMN INN MID VSS rppd w=0.5u l=10u ; matched to XRMP

* PAIRS
* The buffer sits outside the offset loop, so its pairs' mismatch reaches the pins.
* The kit draws a 2 nm length error per instance whatever the area, and at short
* gates it sets most of that offset. The inner devices load only MID, so they take
* the longer gate, and the outer ones keep the shortest gate for gain per fF of input.
XDPA OUTN INP SRCA VSS sg13_lv_nmos w={wouter} l={louter} ng={ngouter} ; 160 fF input at tt, as much as the bandwidth row allows
XDMA OUTP MID SRCA VSS sg13_lv_nmos w={winner} l={linner} ng={nginner} ; 0.2 um for offset, at no cost in input load
XDMB OUTN MID SRCB VSS sg13_lv_nmos w={winner} l={linner} ng={nginner} ; matched to XDMA
XDPB OUTP INN SRCB VSS sg13_lv_nmos w={wouter} l={louter} ng={ngouter} ; matched to XDPA

* TAILS
XTLA SRCA VBN VSS VSS sg13_lv_nmos w={wtail} l=0.26u ng={ngtail} ; 9 mA from VBN at tt, 5 um fingers as in the VBN line
XTLB SRCB VBN VSS VSS sg13_lv_nmos w={wtail} l=0.26u ng={ngtail} ; matched to XTLA

.ends wairx_buf
