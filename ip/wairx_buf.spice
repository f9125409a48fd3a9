.subckt wairx_buf VSS INP INN OUTP OUTN VBN
+ wouter=100u ngouter=20 louter=0.13u winner=130u nginner=26 linner=0.13u wtail=400u ngtail=80

* MIDPOINT
* The inner gates sit at the input common mode, so each pair sees half of the differential input.
XRMP INP MID VSS rppd w=0.5u l=10u ; 5 kohm, 2% load on gain4
XRMN INN MID VSS rppd w=0.5u l=10u ; matched to XRMP

* PAIRS
* The buffer sits outside the offset loop, so its pairs' mismatch reaches the pins.
* The kit draws a 2 nm length error per instance whatever the area, and at short
* gates it sets most of that offset. Each device is therefore two units, drawn
* interleaved with its partner, and each unit draws its own error: with that, the
* inner devices take the shortest gate too, for 6 to 8% more gain per pin at the
* same current, and the offset row holds (design/limiter.sp, bench/offset.sp).
XDPA1 OUTN INP SRCA VSS sg13_lv_nmos w={wouter/2} l={louter} ng={ngouter/2} ; with XDPA2 166 fF input at tt, as much as the bandwidth row allows
XDPA2 OUTN INP SRCA VSS sg13_lv_nmos w={wouter/2} l={louter} ng={ngouter/2} ; second unit of XDPA
XDMA1 OUTP MID SRCA VSS sg13_lv_nmos w={winner/2} l={linner} ng={nginner/2} ; wider than the outer device, because it loads only MID
XDMA2 OUTP MID SRCA VSS sg13_lv_nmos w={winner/2} l={linner} ng={nginner/2} ; second unit of XDMA
XDMB1 OUTN MID SRCB VSS sg13_lv_nmos w={winner/2} l={linner} ng={nginner/2} ; matched to XDMA1
XDMB2 OUTN MID SRCB VSS sg13_lv_nmos w={winner/2} l={linner} ng={nginner/2} ; matched to XDMA2
XDPB1 OUTP INN SRCB VSS sg13_lv_nmos w={wouter/2} l={louter} ng={ngouter/2} ; matched to XDPA1
XDPB2 OUTP INN SRCB VSS sg13_lv_nmos w={wouter/2} l={louter} ng={ngouter/2} ; matched to XDPA2

* TAILS
XTLA SRCA VBN VSS VSS sg13_lv_nmos w={wtail} l=0.26u ng={ngtail} ; 9 mA from VBN at tt, 5 um fingers as in the VBN line
XTLB SRCB VBN VSS VSS sg13_lv_nmos w={wtail} l=0.26u ng={ngtail} ; matched to XTLA

.ends wairx_buf
