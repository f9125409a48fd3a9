.subckt wairx_amp VDD VSS INP INN OUTP OUTN O4P O4N SENP SENN FAST VBN VBP
+ BIAS_ON BIAS_OFF

* GAIN CHAIN
* gain2 to gain4 widen by about 1.43 a stage toward the buffer, so that each drives
* a load in proportion to its own current. gain1 is small because it is the
* detector's load (19 fF from DOUT); it runs at 45 uA/um with a 0.53 kohm load,
* which buys gain at the cost of gain2's headroom. gain4's loads set its limit at
* about 0.5 V differential.
XG1 VDD VSS INP INN O1P O1N VBN BIAS_OFF wairx_gain wpair=12u ngpair=4 wtail=42u ngtail=8
+ lload=12.4u wcross=1.55u whead=320u nghead=32
XG2 VDD VSS O1P O1N O2P O2N VBN BIAS_OFF wairx_gain wpair=42u ngpair=4 wtail=95u ngtail=19
+ lload=4.76u wcross=5.95u whead=600u nghead=60
XG3 VDD VSS O2P O2N O3P O3N VBN BIAS_OFF wairx_gain wpair=60u ngpair=6 wtail=125u ngtail=25
+ lload=3.52u wcross=7.1u whead=780u nghead=78
XG4 VDD VSS O3P O3N O4P O4N VBN BIAS_OFF wairx_gain wpair=86u ngpair=9 wtail=215u ngtail=43
+ lload=2.1u wcross=8.5u whead=1350u nghead=135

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
