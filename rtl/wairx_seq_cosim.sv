// Scalar-port shell of wairx_seq for ngspice d_cosim.
`timescale 1ns / 1ps

module wairx_seq_cosim (
    input  logic clk,
    input  logic en,
    input  logic hold0,
    input  logic hold1,
    input  logic hold2,
    input  logic hold3,
    input  logic hold4,
    output logic bias_on,
    output logic fast,
    output logic ready
);

    // d_cosim passes each input change through an unknown value, which Verilog
    // counts as two rising edges. Only a settled 1 counts as high here.
    wire clk_level = (clk === 1'b1);

    // EN's level comes from always_comb, not a continuous assignment, because
    // always_comb runs once at time zero after the sequencer's processes have
    // started. An EN that is low from power-up then still gives the
    // synchroniser's clear its edge, as the flops' level clear does on chip.
    logic en_level;

    always_comb en_level = (en === 1'b1);

    wire [4:0] hold_level = {hold4 === 1'b1, hold3 === 1'b1, hold2 === 1'b1,
                             hold1 === 1'b1, hold0 === 1'b1};

    wairx_seq sequencer (
        .clk     (clk_level),
        .en      (en_level),
        .hold    (hold_level),
        .bias_on (bias_on),
        .fast    (fast),
        .ready   (ready)
    );

endmodule
