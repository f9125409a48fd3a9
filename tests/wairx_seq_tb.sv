// Self-checking testbench of the wake sequencer, clocked through the enable gate.
`timescale 1ns / 1ps

module wairx_seq_tb;

    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic [4:0] hold = 5'd12;
    logic       gated_clk;
    logic       bias_on, fast, ready;
    integer     failures = 0;
    integer     unknowns = 0;

    // CLOCK AND ENABLE GATE
    always #2 clk = ~clk;                       // 250 MHz
    assign #0.05 gated_clk = ~(clk & en);       // kit NAND2 at the CLK pin

    wairx_seq dut (
        .clk     (gated_clk),
        .en      (en),
        .hold    (hold),
        .bias_on (bias_on),
        .fast    (fast),
        .ready   (ready)
    );

    // UNKNOWN OUTPUTS
    always @(bias_on or fast or ready or clk) begin
        if ($time > 0 && ($isunknown(bias_on) || $isunknown(fast) || $isunknown(ready))) begin
            unknowns = unknowns + 1;
        end
    end

    task automatic expect_outputs(input logic b, input logic f, input logic r, input string step);
        if (bias_on !== b || fast !== f || ready !== r) begin
            failures = failures + 1;
            $display("FAIL %s at %0t: bias_on %b fast %b ready %b, expected %b %b %b",
                     step, $time, bias_on, fast, ready, b, f, r);
        end
    endtask

    // One wake: EN rises, bias within 20 ns, FAST for exactly HOLD cycles, then READY
    task automatic wake(input integer cycles, input string name);
        realtime rise_time, fall_time;
        integer  steps;
        @(negedge clk);
        #0.7 en = 1'b1;
        for (steps = 0; steps < 400 && bias_on !== 1'b1; steps = steps + 1) #0.05;
        rise_time = $realtime;
        if (bias_on !== 1'b1 || fast !== 1'b1 || ready !== 1'b0) begin
            failures = failures + 1;
            $display("FAIL %s: no bias within 20 ns", name);
        end
        for (steps = 0; steps < 80 * cycles + 400 && fast !== 1'b0; steps = steps + 1) #0.05;
        fall_time = $realtime;
        #0.1 expect_outputs(1'b1, 1'b0, 1'b1, {name, " ready"});
        if (fall_time - rise_time < 4.0 * cycles - 0.5 || fall_time - rise_time > 4.0 * cycles + 0.5) begin
            failures = failures + 1;
            $display("FAIL %s: FAST held %0.1f ns, expected %0d cycles", name, fall_time - rise_time, cycles);
        end
    endtask

    // Sleep: every output falls at once, the clock stops, and nothing rises again
    task automatic sleep(input string name);
        #0.3 en = 1'b0;
        #1 expect_outputs(1'b0, 1'b0, 1'b0, {name, " off"});
        #200 expect_outputs(1'b0, 1'b0, 1'b0, {name, " asleep"});
        if (gated_clk !== 1'b1) begin
            failures = failures + 1;
            $display("FAIL %s: clock not stopped", name);
        end
    endtask

    initial begin
        // POWER-UP
        #10 expect_outputs(1'b0, 1'b0, 1'b0, "power-up");

        // FIRST AND SECOND WAKE
        wake(12, "wake 1");
        #100 expect_outputs(1'b1, 1'b0, 1'b1, "awake");
        sleep("sleep 1");
        wake(12, "wake 2");
        sleep("sleep 2");

        // HOLD RANGE
        hold = 5'd1;
        wake(1, "hold 1");
        sleep("sleep 3");
        hold = 5'd31;
        wake(31, "hold 31");

        // EN GLITCH WHILE READY
        #13.1 en = 1'b0;
        #0.4 en = 1'b1;
        #0.2 expect_outputs(1'b0, 1'b0, 1'b0, "glitch low");
        wait (bias_on === 1'b1);
        #0.1 expect_outputs(1'b1, 1'b1, 1'b0, "glitch restart");
        #(4 * 31 + 10) expect_outputs(1'b1, 1'b0, 1'b1, "glitch ready");

        // GLITCH DURING THE HOLD
        sleep("sleep 4");
        hold = 5'd12;
        @(negedge clk);
        #0.7 en = 1'b1;
        #30 en = 1'b0;
        #0.3 en = 1'b1;
        #0.2 expect_outputs(1'b0, 1'b0, 1'b0, "hold glitch low");
        wait (bias_on === 1'b1);
        #(4 * 12 - 2) expect_outputs(1'b1, 1'b1, 1'b0, "hold glitch counts again");
        #4 expect_outputs(1'b1, 1'b0, 1'b1, "hold glitch ready");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknowns);
        $finish;
    end

endmodule
