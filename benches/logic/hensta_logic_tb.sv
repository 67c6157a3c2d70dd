// Self-checking testbench of hensta_logic
`timescale 1ns / 1ps

module hensta_logic_tb;

    localparam real HALF_PERIOD = 10.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic [7:0] code = '0;
    logic       range = 1'b0;
    logic [7:1] t, t_b;
    logic [4:0] b, b_b;
    logic       gain4, gain4_b;

    int failures = 0;
    int checks = 0;

    hensta_logic dut (.*);

    // Expected lines
    // The thermometer is built as a mask of k ones, apart from the RTL's comparison.
    function automatic logic [7:1] thermometer_of(input logic [7:0] value);
        return 7'((8'b1 << value[7:5]) - 8'd1);
    endfunction

    // All 26 lines as one vector, T7 first and GAIN4_B last
    typedef logic [25:0] lines_t;

    function automatic lines_t expected_lines(input logic [7:0] value, input logic high_range);
        logic [7:1] thermometer;
        thermometer = thermometer_of(value);
        return {thermometer, ~thermometer, value[4:0], ~value[4:0], high_range, ~high_range};
    endfunction

    function automatic lines_t actual_lines();
        return {t, t_b, b, b_b, gain4, gain4_b};
    endfunction

    function automatic string line_name(input int index);
        if (index >= 19) return $sformatf("T%0d", index - 18);
        if (index >= 12) return $sformatf("T%0d_B", index - 11);
        if (index >= 7) return $sformatf("B%0d", index - 7);
        if (index >= 2) return $sformatf("B%0d_B", index - 2);
        return index == 1 ? "GAIN4" : "GAIN4_B";
    endfunction

    lines_t reset_lines;

    // Comparison
    // Every output bit is compared with !==, so an X or Z counts as a mismatch.
    task automatic check(input lines_t want, input string where);
        lines_t got;
        got = actual_lines();
        checks++;
        for (int index = 0; index < 26; index++) begin
            if (got[index] !== want[index]) begin
                failures++;
                if (failures <= 40)
                    $display("MISMATCH %s: %s is %b, expected %b (t %0.1f ns)",
                             where, line_name(index), got[index], want[index], $realtime);
            end
        end
    endtask

    // Clock
    // The clock is driven by hand, so the reset tests can stop it.
    task automatic tick();
        #(HALF_PERIOD) clk = 1'b1;
        #(HALF_PERIOD) clk = 1'b0;
    endtask

    // One code: applied while CLK is low, held off until the edge, seen after it
    task automatic apply(input logic [7:0] value, input logic high_range, input lines_t held);
        code = value;
        range = high_range;
        #1 check(held, $sformatf("code %0d range %0d before the edge", value, high_range));
        tick();
        check(expected_lines(value, high_range), $sformatf("code %0d range %0d", value, high_range));
    endtask

    // An odd stride visits every code, and one of 97 takes large steps.
    task automatic sweep(input int stride);
        lines_t previous;
        logic [7:0] value;
        previous = actual_lines();
        for (int high_range = 0; high_range <= 1; high_range++) begin
            for (int step = 0; step < 256; step++) begin
                value = 8'((step * stride) % 256);
                apply(value, high_range[0], previous);
                previous = expected_lines(value, high_range[0]);
            end
        end
    endtask

    // Reset between clock edges
    // No edge comes from the assertion to past the release, so only RST_N can
    // clear the lines, and they must hold code 0 until the next edge.
    task automatic reset_between_edges(input logic [7:0] value, input logic high_range);
        string where;
        where = $sformatf("reset from code %0d range %0d", value, high_range);
        apply(value, high_range, actual_lines());
        #3 rst_n = 1'b0;
        #0.5 check(reset_lines, {where, ", asserted"});
        code = ~value;
        range = ~high_range;
        #2 check(reset_lines, {where, ", inputs moved"});
        #2 rst_n = 1'b1;
        #0.5 check(reset_lines, {where, ", released"});
        code = value;
        range = high_range;
        tick();
        check(expected_lines(value, high_range), {where, ", first edge"});
    endtask

    // Reset held across a clock edge
    task automatic reset_across_edge(input logic [7:0] value, input logic high_range);
        apply(value, high_range, actual_lines());
        #3 rst_n = 1'b0;
        tick();
        check(reset_lines, $sformatf("reset from code %0d range %0d, held across an edge", value, high_range));
        rst_n = 1'b1;
        tick();
        check(expected_lines(value, high_range), $sformatf("code %0d range %0d after the reset", value, high_range));
    endtask

    initial begin
        reset_lines = expected_lines(8'd0, 1'b0);
        #1 rst_n = 1'b0;
        #4 check(reset_lines, "power-up reset");
        #5 rst_n = 1'b1;
        tick();

        sweep(1);
        sweep(97);

        reset_between_edges(8'd255, 1'b1);
        reset_between_edges(8'b1010_1010, 1'b0);
        reset_between_edges(8'b0101_0101, 1'b1);
        reset_across_edge(8'd255, 1'b1);
        reset_across_edge(8'd131, 1'b0);

        if (checks < 2 * 2 * 2 * 256)
            $fatal(1, "only %0d checks ran", checks);
        $display("checks: %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #1ms $fatal(1, "testbench timed out");
    end

endmodule
