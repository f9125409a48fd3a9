.subckt wairx_core VDD VSS RFP RFN OUTP OUTN EN CLK DL0 DL1 DL2 IBIAS READY
+ CLKG SEQ_BIAS SEQ_FAST SEQ_READY

* CLOCK ENTRY
* CLK is stopped here at the pin, because a running clock into the sequencer
* would draw microamperes in power-down.
XCLKGATE CLKG CLK EN VDD VSS sg13g2_nand2_1

* SEQUENCER OUTPUT BUFFERS
XBUFBIAS BIAS_ON SEQ_BIAS VDD VSS sg13g2_buf_2
XBUFFAST FAST SEQ_FAST VDD VSS sg13g2_buf_1
XBUFREADY READY SEQ_READY VDD VSS sg13g2_buf_2

* BIAS
XBIAS VDD VSS IBIAS BIAS_ON BIAS_OFF VBN VBP wairx_bias

* DETECTOR AND DUMMY
XDET VDD VSS RFP RFN DOUT DREF DL0 DL1 DL2 VBN VBP BIAS_ON BIAS_OFF wairx_det

* AMPLIFIER, BUFFER AND OFFSET LOOP
* A "1" pulls DOUT below DREF, so DREF drives the non-inverting input
XAMP VDD VSS DREF DOUT OUTP OUTN O4P O4N O4P O4N FAST VBN VBP BIAS_ON BIAS_OFF wairx_amp

* WIRE LOADS
* DOUT and DREF cross over from the detector's outputs to gain1's inputs,
* which face them across the cells' common edge.
XWDOUT DOUT VSS cparasitic c=1f
XWDREF DREF VSS cparasitic c=1f
XWVBN VBN VSS cparasitic c=40f
XWVBP VBP VSS cparasitic c=10f
XWFAST FAST VSS cparasitic c=10f
XWBIASON BIAS_ON VSS cparasitic c=20f
XWBIASOFF BIAS_OFF VSS cparasitic c=20f

.ends wairx_core
