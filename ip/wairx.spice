.subckt wairx VDD VSS RFP RFN OUTP OUTN EN CLK DL0 DL1 DL2 IBIAS READY
+ HOLD4 HOLD3 HOLD2 HOLD1 HOLD0

XCORE VDD VSS RFP RFN OUTP OUTN EN CLK DL0 DL1 DL2 IBIAS READY
+ CLKG SEQ_BIAS SEQ_FAST SEQ_READY wairx_core
XSEQ CLKG EN HOLD4 HOLD3 HOLD2 HOLD1 HOLD0 SEQ_BIAS SEQ_FAST SEQ_READY wairx_seq_cosim

.ends wairx

* SEQUENCER
* The bridges stand for the sequencer's input and output stages; their edges
* are given because XSPICE defaults to 1 ns. d_cosim reports an output change
* at the next input event, so the outputs lag by up to half a clock period.
.subckt wairx_seq_cosim CLKG EN HOLD4 HOLD3 HOLD2 HOLD1 HOLD0 SEQ_BIAS SEQ_FAST SEQ_READY

AIN [CLKG EN HOLD0 HOLD1 HOLD2 HOLD3 HOLD4] [D_CLK D_EN D_H0 D_H1 D_H2 D_H3 D_H4] wairx_seq_in
ASEQ [D_CLK D_EN D_H0 D_H1 D_H2 D_H3 D_H4] [D_BIAS D_FAST D_READY] wairx_seq_sim
AOUT [D_BIAS D_FAST D_READY] [SEQ_BIAS SEQ_FAST SEQ_READY] wairx_seq_out

.model wairx_seq_in adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=20p fall_delay=20p)
.model wairx_seq_sim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wairx_seq_cosim.vvp"]
.model wairx_seq_out dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)

.ends wairx_seq_cosim
