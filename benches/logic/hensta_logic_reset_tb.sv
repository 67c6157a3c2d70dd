// Reset test of hensta_logic
`timescale 1ns / 1ps

module hensta_logic_reset_tb;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic [7:0] code = 'x;
    logic       range = 1'bx;
    logic [7:1] t, t_b;
    logic [4:0] b, b_b;
    logic       gain4, gain4_b;

    hensta_logic dut (.*);

    logic [25:0] lines;
    logic [25:0] unknown = '0;
    logic counting = 1'b0;
    logic moving = 1'b1;
    logic clock_running = 1'b0;
    int samples = 0;
    int seed = 7;

    assign lines = {t, t_b, b, b_b, gain4, gain4_b};

    // Sampling
    // Each bit that is ever X or Z in the window counts once.
    task automatic sample();
        samples++;
        for (int index = 0; index < 26; index++)
            if (lines[index] !== 1'b0 && lines[index] !== 1'b1)
                unknown[index] = 1'b1;
    endtask

    always #0.25 if (counting) sample();
    always @(lines) if (counting) sample();

    // Free-running clock while enabled, 50 MHz
    always begin
        #10;
        if (clock_running) clk = (clk === 1'b1) ? 1'b0 : 1'b1;
    end

    // Inputs alternate between unknown and random values every 3 ns
    always begin
        #3;
        if (moving) begin
            if ($urandom(seed) % 2) begin
                code = 'x;
                range = 1'bx;
            end else begin
                code = 8'($urandom);
                range = 1'($urandom);
            end
        end
    end

    initial begin
        // Power-up with an unknown clock and reset
        #25 clock_running = 1'b1;
        #100;

        // The check proves nothing if the register already came up known.
        if (!$isunknown(lines))
            $fatal(1, "the outputs were known before the reset");

        // Reset asserted between edges with the clock still running
        #4 rst_n = 1'b0;
        #0.1 counting = 1'b1;
        #80;

        // The clock is unknown for a while under reset
        clock_running = 1'b0;
        clk = 1'bx;
        #30 clk = 1'b1;
        #10 clk = 1'b0;
        #20;

        // Released with the clock low and the inputs still moving
        rst_n = 1'b1;
        #47;

        // Known inputs, then the first edge ends the window
        moving = 1'b0;
        code = 8'd200;
        range = 1'b1;
        #6;
        counting = 1'b0;
        clk = 1'b1;
        #1;

        if (samples < 100)
            $fatal(1, "only %0d samples taken", samples);
        $display("samples: %0d", samples);
        for (int index = 0; index < 26; index++)
            if (unknown[index]) $display("UNKNOWN output bit %0d", index);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

    initial begin
        #10us $fatal(1, "reset test timed out");
    end

endmodule
