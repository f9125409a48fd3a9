// Wake sequencer: bias first, then the fast offset pole for HOLD cycles, then READY.
`timescale 1ns / 1ps

module wairx_seq (
    input  logic       clk,      // CLK after the enable gate
    input  logic       en,       // raw EN, asynchronous
    input  logic [4:0] hold,     // fast-pole hold in cycles
    output logic       bias_on,
    output logic       fast,
    output logic       ready
);

    // RESET SYNCHRONISER
    // Only these two flops see raw EN, so a short EN glitch clears them together
    // and the rest of the state clears synchronously from their output.
    logic [1:0] sync;
    logic       awake;

    always_ff @(posedge clk or negedge en) begin
        if (!en) sync <= 2'b00;
        else     sync <= {sync[0], 1'b1};
    end

    assign awake = sync[1];

    // HOLD COUNTER
    logic [4:0] count;
    logic       done;

    always_ff @(posedge clk) begin
        if (!awake) begin
            count <= 5'd0;
            done  <= 1'b0;
        end else if (!done) begin
            if (count + 5'd1 >= hold) done <= 1'b1;
            count <= count + 5'd1;
        end
    end

    // OUTPUTS
    // Every output is gated by raw EN and the synchroniser, because the clock
    // stops with EN and cannot clear the counter in power-down.
    assign bias_on = awake & en;
    assign fast    = awake & en & ~done;
    assign ready   = awake & en & done;

endmodule
