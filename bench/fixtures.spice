* IBIAS SOURCE
* A PMOS mirror on VDD, so its current counts in I(VDD); its diode runs from a
* separate bench supply.
.subckt bench_ibias VDD VBENCH IBIAS
IREF PDIODE 0 100u
XPREF PDIODE PDIODE VBENCH VBENCH sg13_lv_pmos w=20u l=1u ng=4
XPSRC IBIAS PDIODE VDD VDD sg13_lv_pmos w=20u l=1u ng=4
.ends bench_ibias

* BALUN WITH NO CARRIER
* Two 150 pH coils with k = 0.82 and Q = 12 at 50 GHz, primary from 50 ohm.
.subckt bench_balun_quiet RFP RFN
RGEN PRIMIN 0 50
LPRI PRIMIN PRI_R 150p
RPRI PRI_R 0 3.93
LSEC RFP SEC_R 150p
RSEC SEC_R RFN 3.93
KBALUN LPRI LSEC 0.82
.ends bench_balun_quiet

* OUTPUT TERMINATIONS AND PADS
.subckt bench_load VTERM OUTP OUTN
RTERMP VTERM OUTP 50
RTERMN VTERM OUTN 50
CPADP OUTP 0 60f
CPADN OUTN 0 60f
.ends bench_load
