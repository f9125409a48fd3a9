.subckt wairx_buf VSS INP INN OUTP OUTN VBN
+ wouter=100u ngouter=20 louter=0.13u winner=130u nginner=26 linner=0.13u wtail=400u ngtail=80

* MIDPOINT
* The inner gates sit at the input common mode, so each pair sees half of the differential input.
XRMP INP MID VSS rppd w=0.5u l=10u ; 5 kohm, 2% load on gain4
XRMN INN MID VSS rppd w=0.5u l=10u ; matched to XRMP

* PAIRS
* The buffer sits outside the offset loop, so its pairs' mismatch reaches the pins.
* The kit draws a 2 nm length error per instance whatever the area, and at 0.13 um
* that error sets most of the offset. Each device is therefore four units of 5 um
* fingers, each drawing its own error, so that the inner devices can take the
* shortest gate too (6 to 8% more gain per pin at the same current).
* Units are drawn common-centroid with their partner's (XDPA with XDPB, XDMA with XDMB),
* in the row A1 B1 B2 A2 A3 B3 B4 A4.
* The inner devices' 26 fingers split as 7, 6, 6, 7 along that row.
* The model adds about 3 fF of gate capacitance for each outer unit, so splitting
* those further costs gain4 bandwidth. The inner gates sit on MID, which a differential
* input leaves still, so their units cost nothing there.
XDPA1 OUTN INP SRCA VSS sg13_lv_nmos w={wouter/4} l={louter} ng={ngouter/4} ; 172 fF input at tt for the four, as much as the bandwidth row allows
XDPA2 OUTN INP SRCA VSS sg13_lv_nmos w={wouter/4} l={louter} ng={ngouter/4}
XDPA3 OUTN INP SRCA VSS sg13_lv_nmos w={wouter/4} l={louter} ng={ngouter/4}
XDPA4 OUTN INP SRCA VSS sg13_lv_nmos w={wouter/4} l={louter} ng={ngouter/4}
XDPB1 OUTP INN SRCB VSS sg13_lv_nmos w={wouter/4} l={louter} ng={ngouter/4}
XDPB2 OUTP INN SRCB VSS sg13_lv_nmos w={wouter/4} l={louter} ng={ngouter/4}
XDPB3 OUTP INN SRCB VSS sg13_lv_nmos w={wouter/4} l={louter} ng={ngouter/4}
XDPB4 OUTP INN SRCB VSS sg13_lv_nmos w={wouter/4} l={louter} ng={ngouter/4}

XDMA1 OUTP MID SRCA VSS sg13_lv_nmos w={7*winner/nginner} l={linner} ng=7 ; wider than the outer device, because it loads only MID
XDMA2 OUTP MID SRCA VSS sg13_lv_nmos w={6*winner/nginner} l={linner} ng=6
XDMA3 OUTP MID SRCA VSS sg13_lv_nmos w={6*winner/nginner} l={linner} ng=6
XDMA4 OUTP MID SRCA VSS sg13_lv_nmos w={7*winner/nginner} l={linner} ng=7
XDMB1 OUTN MID SRCB VSS sg13_lv_nmos w={7*winner/nginner} l={linner} ng=7
XDMB2 OUTN MID SRCB VSS sg13_lv_nmos w={6*winner/nginner} l={linner} ng=6
XDMB3 OUTN MID SRCB VSS sg13_lv_nmos w={6*winner/nginner} l={linner} ng=6
XDMB4 OUTN MID SRCB VSS sg13_lv_nmos w={7*winner/nginner} l={linner} ng=7

* TAILS
XTLA SRCA VBN VSS VSS sg13_lv_nmos w={wtail} l=0.26u ng={ngtail} ; 9 mA from VBN at tt, 5 um fingers as in the VBN line
XTLB SRCB VBN VSS VSS sg13_lv_nmos w={wtail} l=0.26u ng={ngtail} ; matched to XTLA

.ends wairx_buf
