.subckt wairx_buf VSS INP INN OUTP OUTN VBN
+ wouter=120u ngouter=12 winner=120u nginner=12 wtail=480u ngtail=96 wcross=10.7u

* MIDPOINT
* The inner gates sit at the input common mode, so each pair sees half of the differential input.
XRMP INP MID VSS rppd w=0.5u l=10u ; 5 kohm, 2% load on gain4
XRMN INN MID VSS rppd w=0.5u l=10u ; matched to XRMP

* PAIR A
* Wider devices raise the small-signal gain but no longer switch on gain4's
* +-0.5 V at ff_hot, where the driven swing falls below 440 mV beyond 120 um.
XDPA OUTN INP SRCA VSS sg13_lv_nmos w={wouter} l=0.13u ng={ngouter} ; 44 uA/um at tt, 463 mV driven swing at ff_hot
XDMA OUTP MID SRCA VSS sg13_lv_nmos w={winner} l=0.13u ng={nginner} ; matched to XDPA

* PAIR B
XDMB OUTN MID SRCB VSS sg13_lv_nmos w={winner} l=0.13u ng={nginner} ; matched to XDPA
XDPB OUTP INN SRCB VSS sg13_lv_nmos w={wouter} l=0.13u ng={ngouter} ; matched to XDPA

* NEUTRALIZATION
* Each in-phase pin drives the input on its own side. That takes (2G - 1) times the
* cap, about half of it, off gain4's load and puts it on the 50 ohm pin, where the
* pole stays above 10 GHz.
XCNP OUTP INP cap_cmim w={wcross} l={wcross} mm_ok=1 ; 172 fF, input 148 fF at ff_hot and 87 to 113 fF elsewhere
XCNN OUTN INN cap_cmim w={wcross} l={wcross} mm_ok=1 ; matched to XCNP

* TAILS
* The pins sit 0.5 V below VTERM at balance, so more current would push the
* pair toward triode at ff_hot rather than add gain.
XTLA SRCA VBN VSS VSS sg13_lv_nmos w={wtail} l=0.26u ng={ngtail} ; 10 mA from VBN at tt, 5 um fingers as in the VBN line
XTLB SRCB VBN VSS VSS sg13_lv_nmos w={wtail} l=0.26u ng={ngtail} ; matched to XTLA

.ends wairx_buf
