// Control logic of the Hensta DAC. We decode the three MSBs of the code to a
// thermometer ahead of the register, so every switch line comes straight out
// of a flop and never glitches between codes. Each line and its complement
// have their own flops, and the output stages of the two flops drive the DAC
// switches. RST_N clears the register asynchronously to code 0 and gain 2.
module hensta_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] code,
    input  logic       range,
    output logic [7:1] t,
    output logic [7:1] t_b,
    output logic [4:0] b,
    output logic [4:0] b_b,
    output logic       gain4,
    output logic       gain4_b
);

    logic [2:0] msb;
    logic [7:1] thermometer;

    assign msb = code[7:5];

    // Thermometer decoder
    always_comb begin
        for (int k = 1; k <= 7; k++) begin
            thermometer[k] = (msb >= 3'(k));
        end
    end

    // True lines, reset to 0
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            t     <= '0;
            b     <= '0;
            gain4 <= 1'b0;
        end else begin
            t     <= thermometer;
            b     <= code[4:0];
            gain4 <= range;
        end
    end

    // Complement lines, reset to 1
    // We register the complement rather than invert the true line. A buffer and
    // an inverter after one flop differ by a gate, so on one of the two edges
    // both pfet switches of a DAC cell would be off together.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            t_b     <= '1;
            b_b     <= '1;
            gain4_b <= 1'b1;
        end else begin
            t_b     <= ~thermometer;
            b_b     <= ~code[4:0];
            gain4_b <= ~range;
        end
    end

endmodule
