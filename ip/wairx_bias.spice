.subckt wairx_bias VDD VSS IBIAS BIAS_ON BIAS_OFF VBN VBP

* POWER-DOWN CONTROL
XOFFP BIAS_OFF BIAS_ON VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 ; raises the header gates in a few ns
XOFFN BIAS_OFF BIAS_ON VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4 ; drops about 6 pF of header gates in 1 ns
XPINUP IBIAS BIAS_ON VDD VDD sg13_lv_pmos w=2u l=0.13u ; parks IBIAS at VDD so the source carries nothing
XPINSWN IBIAS BIAS_ON VREF VSS sg13_lv_nmos w=8u l=0.13u ng=2 ; passes the reference while VREF is low
XPINSWP IBIAS BIAS_OFF VREF VDD sg13_lv_pmos w=16u l=0.26u ng=4 ; carries it at ss_cold, where the NMOS is nearly off
XREFDN VREF BIAS_OFF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; minimum size
XVBNDN VBN BIAS_OFF VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 ; empties the 9 pF of tail gates within the chain's 12 ns sleep at ss
XVBPUP VBP BIAS_ON VDD VDD sg13_lv_pmos w=4u l=0.13u ; VBP within 10 mV of VDD after 12 ns at ss_hot

* REFERENCE
XREF VREF VREF VSS VSS sg13_lv_nmos w=4u l=0.26u ; 25 uA/um reference density
XREFP VBP VREF VSS VSS sg13_lv_nmos w=2u l=0.26u ; 50 uA for the VBP diode
XVBP VBP VBP VDD VDD sg13_lv_pmos w=8u l=0.26u ng=2 ; VBP reference diode

* VBN LINE
* The line is its own diode at the reference density and two and a half times
* the current, because the 100 uA diode alone would settle the 9 pF of tail
* gates with a time constant of about 10 ns. A slow servo trims the line
* current until VBN equals VREF, which removes the channel-length error of the
* two copies (up to 28 mV at ss_cold without it).
XLINEP VBN VBP VDD VDD sg13_lv_pmos w=24u l=0.26u ng=6 ; three times VBP, the servo adds the rest
XLINE VBN VBN VSS VSS sg13_lv_nmos w=10u l=0.26u ng=2 ; 25 uA/um at 250 uA
XTRIM VBN TRIM VDD VDD sg13_lv_pmos w=24u l=0.26u ng=6 ; 100 uA nominal, covers the corners

* LINE SERVO
* The servo is held while the kicker runs, because the large error during the
* kick would otherwise wind TRIM fully on and overshoot the line.
XSVTAIL SVS VREF VSS VSS sg13_lv_nmos w=1u l=0.26u ; 25 uA tail
XSVEN SVT KB SVS VSS sg13_lv_nmos w=2u l=0.13u ; hold switch
XSVREF TRIM VREF SVT VSS sg13_lv_nmos w=4u l=0.5u ; weak inversion, 3 mV offset sigma
XSVLINE SVM VBN SVT VSS sg13_lv_nmos w=4u l=0.5u ; matched to XSVREF
XSVMD SVM SVM VDD VDD sg13_lv_pmos w=2u l=0.5u ; mirror input
XSVMO TRIM SVM VDD VDD sg13_lv_pmos w=2u l=0.5u ; matched to XSVMD
* XSVCAP goes to VBP rather than VDD, so TRIM follows VBP down at start-up and
* the servo begins close to its final level instead of slewing from VDD.
XSVCAP TRIM VBP cap_cmim w=13u l=13u ; 0.25 pF keeps the servo well below the 40 MHz line pole
XTRIMUP TRIM BIAS_ON VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; trim off in power-down

* START-UP
* K stays high while the line is below about 55 mV under the reference, and
* the kicker then adds 1 mA into VBN. XCMPN is 1.6 times the width matching
* XCMPP, so mismatch cannot hold the kicker on at the final level.
XKDN K BIAS_OFF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; holds the kicker off in power-down
XCMPP K VBP VDD VDD sg13_lv_pmos w=4u l=0.26u ; 25 uA threshold current
XCMPN K VBN VSS VSS sg13_lv_nmos w=1.6u l=0.26u ; trips at 16 uA/um
XKINVP KB K VDD VDD sg13_lv_pmos w=1u l=0.13u ; small inverter
XKINVN KB K VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; small inverter
XKICK KD VBP VDD VDD sg13_lv_pmos w=160u l=0.26u ng=40 ; twenty times VBP, 1 mA
XKSW VBN KB KD VDD sg13_lv_pmos w=24u l=0.26u ng=6 ; 10 nA off at ff_hot

.ends wairx_bias
