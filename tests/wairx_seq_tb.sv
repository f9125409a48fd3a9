// Self-checking testbench of the wake sequencer, clocked through the enable gate.
`timescale 1ns / 1ps

module wairx_seq_tb;

    localparam realtime PERIOD = 4.0;
    localparam realtime SYNC_LIMIT = 12.1;      // synchroniser, three cycles

    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic [4:0] hold = 5'd12;
    logic       gated_clk;
    logic       bias_on, fast, ready;
    integer     failures = 0;
    integer     unknowns = 0;
    integer     clock_edges = 0;
    bit         reported = 1'b0;

    // CLOCK AND ENABLE GATE
    always #2 clk = ~clk;                       // 250 MHz
    assign #0.05 gated_clk = ~(clk & en);       // kit NAND2 at the CLK pin

    always @(posedge gated_clk) clock_edges = clock_edges + 1;

    wairx_seq dut (
        .clk     (gated_clk),
        .en      (en),
        .hold    (hold),
        .bias_on (bias_on),
        .fast    (fast),
        .ready   (ready)
    );

    task automatic fail(input string message);
        failures = failures + 1;
        if (failures <= 20) $display("FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    task automatic report;
        if (!reported) begin
            reported = 1'b1;
            $display("failures = %0d", failures);
            $display("unknown_outputs = %0d", unknowns);
        end
        $finish;
    endtask

    // CONTINUOUS CHECKS
    // Every change of EN or an output is judged 1 ps later, once the zero-delay
    // updates of its time step have settled. The first check follows EN's
    // initial value, so an output that starts unknown is counted.
    task automatic check_state;
        // Icarus misreads $isunknown of a concatenation here, so each output is tested alone.
        if ($isunknown(bias_on) || $isunknown(fast) || $isunknown(ready)) begin
            unknowns = unknowns + 1;
            if (unknowns <= 5) $display("UNKNOWN at %0.3f ns: bias_on %b fast %b ready %b",
                                        $realtime, bias_on, fast, ready);
        end else if (en !== 1'b1) begin
            if (ready)   fail("READY high with EN low");
            if (bias_on) fail("BIAS_ON high with EN low");
            if (fast)    fail("FAST high with EN low");
        end else begin
            if (fast && ready)            fail("FAST and READY both high");
            if ((fast || ready) && !bias_on) fail("FAST or READY high without BIAS_ON");
        end
    endtask

    initial begin
        #0.001 check_state();
        forever begin
            @(en or bias_on or fast or ready);
            #0.001 check_state();
        end
    end

    // WATCHDOG
    initial begin
        #20000 fail("watchdog: the test did not finish");
        report();
    end

    // STEPS
    task automatic expect_outputs(input logic [2:0] expected, input string step);
        if ({bias_on, fast, ready} !== expected) begin
            fail($sformatf("%s: bias_on %b fast %b ready %b, expected %b %b %b", step,
                           bias_on, fast, ready, expected[2], expected[1], expected[0]));
        end
    endtask

    // From outputs low: BIAS_ON and FAST rise together on the second clock edge,
    // FAST lasts HOLD cycles (0 acts as 1), and READY rises as FAST falls.
    task automatic expect_wake(input integer cycles, input string name);
        realtime start, rise, fall;
        integer  steps, edges;
        start = $realtime;
        edges = clock_edges;
        for (steps = 0; steps < 2000 && bias_on !== 1'b1; steps = steps + 1) #0.01;
        rise = $realtime;
        #0.001;
        if (bias_on !== 1'b1 || rise - start > SYNC_LIMIT) begin
            fail($sformatf("%s: BIAS_ON not up within %0.1f ns", name, SYNC_LIMIT));
            return;
        end
        expect_outputs(3'b110, {name, " start"});
        if (clock_edges - edges != 2) begin
            fail($sformatf("%s: BIAS_ON up after %0d clock edges, expected 2", name, clock_edges - edges));
        end
        for (steps = 0; steps < 400 * (cycles + 2) && fast === 1'b1; steps = steps + 1) #0.01;
        fall = $realtime;
        #0.001 expect_outputs(3'b101, {name, " ready"});
        if (fall - rise < PERIOD * cycles - 0.1 || fall - rise > PERIOD * cycles + 0.1) begin
            fail($sformatf("%s: FAST held %0.2f ns, expected %0d cycles", name, fall - rise, cycles));
        end
    endtask

    // EN rises a given time after a falling edge of CLK, so that the wakes
    // meet the enable gate in every phase of the clock.
    task automatic raise_en(input realtime phase);
        @(negedge clk);
        #phase en = 1'b1;
    endtask

    task automatic wake(input integer cycles, input realtime phase, input string name);
        raise_en(phase);
        expect_wake(cycles == 0 ? 1 : cycles, name);
    endtask

    // Every output falls with EN, the clock stops, and nothing rises again
    task automatic sleep(input realtime phase, input string name);
        integer edges;
        @(negedge clk);
        #phase en = 1'b0;
        #0.1 edges = clock_edges;
        expect_outputs(3'b000, {name, " off"});
        #200 expect_outputs(3'b000, {name, " asleep"});
        if (clock_edges != edges || gated_clk !== 1'b1) fail({name, ": clock not stopped"});
    endtask

    // A low EN pulse on a running sequencer clears it at once and restarts the full wake
    task automatic glitch(input realtime phase, input realtime width, input integer cycles, input string name);
        @(negedge clk);
        #phase en = 1'b0;
        #0.001 expect_outputs(3'b000, {name, " low"});
        #(width - 0.001) en = 1'b1;
        #0.1 expect_outputs(3'b000, {name, " restart"});
        expect_wake(cycles, name);
    endtask

    initial begin
        // POWER-UP
        #10 expect_outputs(3'b000, "power-up");
        #100 expect_outputs(3'b000, "power-up with EN low");

        // WAKES AND SLEEPS
        wake(12, 0.7, "wake 1");
        #100 expect_outputs(3'b101, "awake");
        sleep(2.5, "sleep 1");
        wake(12, 2.5, "wake 2");
        sleep(0.7, "sleep 2");

        // HOLD CODES
        hold = 5'd0;
        wake(0, 0.7, "hold 0");
        sleep(0.7, "sleep after hold 0");
        hold = 5'd1;
        wake(1, 1.99, "hold 1");
        sleep(0.7, "sleep after hold 1");
        hold = 5'd31;
        wake(31, 3.99, "hold 31");

        // EN GLITCHES WHILE READY
        glitch(2.5, 0.4, 31, "ready glitch, clock high");
        #20 glitch(0.5, 0.3, 31, "ready glitch, clock low");
        sleep(0.7, "sleep after ready glitches");

        // EN GLITCHES DURING THE HOLD
        hold = 5'd12;
        raise_en(0.7);
        wait (fast === 1'b1);
        #(5 * PERIOD) expect_outputs(3'b110, "hold before the first glitch");
        glitch(2.5, 0.3, 12, "hold glitch, clock high");
        #20 sleep(0.7, "sleep after hold glitch");
        raise_en(0.7);
        wait (fast === 1'b1);
        #(10 * PERIOD) expect_outputs(3'b110, "hold before the second glitch");
        glitch(0.5, 0.4, 12, "hold glitch, clock low");

        // EN PULSES WHILE ASLEEP
        sleep(0.7, "sleep before pulses");
        @(negedge clk);
        #3.8 en = 1'b1;
        #0.4 en = 1'b0;
        #20 expect_outputs(3'b000, "pulse over a clock edge");
        @(negedge clk);
        #0.5 en = 1'b1;
        #0.4 en = 1'b0;
        #20 expect_outputs(3'b000, "pulse in the clock's low phase");
        wake(12, 0.7, "wake after pulses");

        report();
    end

endmodule
