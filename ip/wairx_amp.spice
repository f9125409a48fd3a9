.subckt wairx_amp VDD VSS INP INN OUTP OUTN O4P O4N SENP SENN FAST VBN VBP
+ BIAS_ON BIAS_OFF

* GAIN CHAIN
* gain2 and gain3 widen by about 1.43 a stage toward the buffer, so that each drives
* a load in proportion to its own current. gain4 has twice gain3's current, because
* it drives the buffer's 166 fF input, and its loads set its limit at about 0.55 V
* differential. Its pair runs at a lower density than the others, since gain4 is
* the fastest stage and the extra gain costs least there.
* gain1 is small because it is the detector's load (19 fF from DOUT); it runs at
* 52 uA/um with a 0.45 kohm load, because its output is the slowest node and also
* sets the feedback gain of the offset loop.
* The cross-coupled caps of gain2 and gain3 are held below 1.25 fF per um of pair,
* because with wcs caps at ss_cold their negative input capacitance peaks the node
* ahead by more than 1.5 dB.
XG1 VDD VSS INP INN O1P O1N VBN BIAS_OFF wairx_gain wpair=12u ngpair=4 wtail=50u ngtail=10
+ lload=10.4u wcross=1.55u whead=380u nghead=38
XG2 VDD VSS O1P O1N O2P O2N VBN BIAS_OFF wairx_gain wpair=42u ngpair=4 wtail=95u ngtail=19
+ lload=4.76u wcross=5.4u whead=600u nghead=60
XG3 VDD VSS O2P O2N O3P O3N VBN BIAS_OFF wairx_gain wpair=60u ngpair=6 wtail=125u ngtail=25
+ lload=3.52u wcross=6.8u whead=780u nghead=78
XG4 VDD VSS O3P O3N O4P O4N VBN BIAS_OFF wairx_gain wpair=140u ngpair=14 wtail=300u ngtail=60
+ lload=1.5u wcross=10.9u whead=1890u nghead=189

* OUTPUT BUFFER
XBUF VSS O4P O4N OUTP OUTN VBN wairx_buf

* OFFSET LOOP
XDCOC VDD VSS SENP SENN O1P O1N FAST VBN VBP BIAS_ON BIAS_OFF wairx_dcoc

* WIRE LOADS
XWO1P O1P VSS cparasitic c=8f
XWO1N O1N VSS cparasitic c=8f
XWO2P O2P VSS cparasitic c=5f
XWO2N O2N VSS cparasitic c=5f
XWO3P O3P VSS cparasitic c=5f
XWO3N O3N VSS cparasitic c=5f
XWO4P O4P VSS cparasitic c=10f
XWO4N O4N VSS cparasitic c=10f
XWOUTP OUTP VSS cparasitic c=15f
XWOUTN OUTN VSS cparasitic c=15f
XWSENP SENP VSS cparasitic c=10f
XWSENN SENN VSS cparasitic c=10f

.ends wairx_amp
