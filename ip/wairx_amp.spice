.subckt wairx_amp VDD VSS INP INN OUTP OUTN O4P O4N SENP SENN FAST VBN VBP
+ BIAS_ON BIAS_OFF

* GAIN CHAIN
* Each stage is its own cell with fixed sizes, because a drawn cell's extraction
* replaces every instance of its name. gain2 to gain4 widen toward the buffer, so
* that each drives a load in proportion to its own current.
XG1 VDD VSS INP INN O1P O1N VBN BIAS_OFF wairx_gain1
XG2 VDD VSS O1P O1N O2P O2N VBN BIAS_OFF wairx_gain2
XG3 VDD VSS O2P O2N O3P O3N VBN BIAS_OFF wairx_gain3
XG4 VDD VSS O3P O3N O4P O4N VBN BIAS_OFF wairx_gain4

* OUTPUT BUFFER
XBUF VSS O4P O4N OUTP OUTN VBN wairx_buf

* OFFSET LOOP
XDCOC VDD VSS SENP SENN O1P O1N FAST VBN VBP BIAS_ON BIAS_OFF wairx_dcoc

* WIRE LOADS
* gain1 to gain4 abut with their ports facing, so O2 and O3 carry a short
* crossing only. O1 also runs to the loop's feedback pair and O4 to the buffer
* and the loop's filter, blocks that are not drawn, so those keep the longer
* estimates.
XWO1P O1P VSS cparasitic c=8f
XWO1N O1N VSS cparasitic c=8f
XWO2P O2P VSS cparasitic c=1f
XWO2N O2N VSS cparasitic c=1f
XWO3P O3P VSS cparasitic c=1f
XWO3N O3N VSS cparasitic c=1f
XWO4P O4P VSS cparasitic c=10f
XWO4N O4N VSS cparasitic c=10f
XWOUTP OUTP VSS cparasitic c=15f
XWOUTN OUTN VSS cparasitic c=15f
XWSENP SENP VSS cparasitic c=10f
XWSENN SENN VSS cparasitic c=10f

.ends wairx_amp
