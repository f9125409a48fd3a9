.subckt wairx_buf VSS INP INN OUTP OUTN VBN
+ wouter=70u ngouter=14 winner=70u nginner=14 wtail=300u ngtail=60

* MIDPOINT
* The inner gates sit at the input common mode, so each pair sees half of the differential input.
XRMP INP MID VSS rppd w=0.5u l=10u ; 5 kohm, 2% load on gain4
XRMN INN MID VSS rppd w=0.5u l=10u ; matched to XRMP

* PAIR A
XDPA OUTN INP SRCA VSS sg13_lv_nmos w={wouter} l=0.13u ng={ngouter} ; 101 fF input at tt against switching at +-0.25 V
XDMA OUTP MID SRCA VSS sg13_lv_nmos w={winner} l=0.13u ng={nginner} ; matched to XDPA

* PAIR B
XDMB OUTN MID SRCB VSS sg13_lv_nmos w={winner} l=0.13u ng={nginner} ; matched to XDPA
XDPB OUTP INN SRCB VSS sg13_lv_nmos w={wouter} l=0.13u ng={ngouter} ; matched to XDPA

* TAILS
XTLA SRCA VBN VSS VSS sg13_lv_nmos w={wtail} l=0.26u ng={ngtail} ; 6.5 mA from VBN at tt
XTLB SRCB VBN VSS VSS sg13_lv_nmos w={wtail} l=0.26u ng={ngtail} ; matched to XTLA

.ends wairx_buf
