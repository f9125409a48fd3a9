.subckt wairx_amp VDD VSS INP INN OUTP OUTN O4P O4N SENP SENN FAST VBN VBP
+ BIAS_ON BIAS_OFF

* GAIN CHAIN
* gain1 runs at 20 uA/um and 0.175 V, because its input loads the detector and
* its drop sets gain2's headroom; gain4 limits at +-0.5 V into the buffer.
XG1 VDD VSS INP INN O1P O1N VBN BIAS_OFF wairx_gain wpair=45u ngpair=12 wtail=78u ngtail=16
+ wcross=3.1u lload=4.03u
XG2 VDD VSS O1P O1N O2P O2N VBN BIAS_OFF wairx_gain
XG3 VDD VSS O2P O2N O3P O3N VBN BIAS_OFF wairx_gain
XG4 VDD VSS O3P O3N O4P O4N VBN BIAS_OFF wairx_gain wpair=50u ngpair=13 wtail=174u ngtail=44
+ lload=2.6u wcross=5u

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
