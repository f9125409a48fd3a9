.subckt wairx_buf VSS INP INN OUTP OUTN VBN
+ wouter=70u ngouter=14 winner=70u nginner=14 wtail=370u ngtail=74

* MIDPOINT
* The inner gates sit at the input common mode, so each pair sees half of the differential input.
XRMP INP MID VSS rppd w=0.5u l=10u ; 5 kohm, 2% load on gain4
XRMN INN MID VSS rppd w=0.5u l=10u ; matched to XRMP

* PAIRS
* The buffer sits outside the offset loop, so its pairs' mismatch reaches the pins
* in proportion to sqrt(I)/L. At 0.15 um and 16 mA it is 4.3 mV sigma alone, which
* sets the ceiling on its gain: 120 um pairs at 21 mA gave a gain of 0.81 but
* 5.8 mV sigma, and the offset row failed.
XDPA OUTN INP SRCA VSS sg13_lv_nmos w={wouter} l=0.15u ng={ngouter} ; 114 fF input at tt, switches on gain4's +-0.5 V
XDMA OUTP MID SRCA VSS sg13_lv_nmos w={winner} l=0.15u ng={nginner} ; matched to XDPA
XDMB OUTN MID SRCB VSS sg13_lv_nmos w={winner} l=0.15u ng={nginner} ; matched to XDPA
XDPB OUTP INN SRCB VSS sg13_lv_nmos w={wouter} l=0.15u ng={ngouter} ; matched to XDPA

* TAILS
XTLA SRCA VBN VSS VSS sg13_lv_nmos w={wtail} l=0.26u ng={ngtail} ; 8 mA from VBN at tt, 5 um fingers as in the VBN line
XTLB SRCB VBN VSS VSS sg13_lv_nmos w={wtail} l=0.26u ng={ngtail} ; matched to XTLA

.ends wairx_buf
