// MASH 1-1 on the profile fraction, adding -1 to +2 to the integer part to give the MMD ratio. Both
// accumulators wrap at 3·2^24, the unit of the fraction. The second stage reads the first stage's
// registered residue, so the first carry is delayed by one cycle to match and the output is
// z^-1·x + (1 - z^-1)²·e. While the profile is quiet the accumulators are cleared and RATIO is the integer
// part alone, so the spread-off ratio is exactly N on every cycle.
module mash11 (
    input  logic              clock,
    input  logic              reset_n,
    input  logic              quiet,
    input  logic [3:0]        integer_part,
    input  logic [25:0]       fraction,
    output logic [3:0]        ratio,
    output logic signed [2:0] dither
);

    localparam logic [26:0] MODULUS = 27'd50331648;

    logic [25:0] residue_first;
    logic [25:0] residue_second;
    logic        carry_first;
    logic        carry_second_seen;
    logic [3:0]  integer_seen;

    logic [26:0] sum_first;
    logic [26:0] wrapped_first;
    logic        carry_first_now;
    logic [26:0] sum_second;
    logic [26:0] wrapped_second;
    logic        carry_second;
    logic [4:0]  ratio_sum;

    // First stage
    assign sum_first       = {1'b0, residue_first} + {1'b0, fraction};
    assign wrapped_first   = sum_first - MODULUS;
    assign carry_first_now = !wrapped_first[26];

    // Second stage
    assign sum_second     = {1'b0, residue_second} + {1'b0, residue_first};
    assign wrapped_second = sum_second - MODULUS;
    assign carry_second   = !wrapped_second[26];

    assign dither    = $signed({2'b00, carry_first}) + $signed({2'b00, carry_second})
                     - $signed({2'b00, carry_second_seen});
    assign ratio_sum = {1'b0, integer_seen} + {{2{dither[2]}}, dither};

    always_ff @(negedge clock or negedge reset_n) begin
        if (!reset_n) begin
            residue_first     <= 26'd0;
            residue_second    <= 26'd0;
            carry_first       <= 1'b0;
            carry_second_seen <= 1'b0;
            integer_seen      <= 4'd10;
            ratio             <= 4'd10;
        end else if (quiet) begin
            residue_first     <= 26'd0;
            residue_second    <= 26'd0;
            carry_first       <= 1'b0;
            carry_second_seen <= 1'b0;
            integer_seen      <= integer_part;
            ratio             <= integer_part;
        end else begin
            residue_first     <= carry_first_now ? wrapped_first[25:0] : sum_first[25:0];
            residue_second    <= carry_second ? wrapped_second[25:0] : sum_second[25:0];
            carry_first       <= carry_first_now;
            carry_second_seen <= carry_second;
            integer_seen      <= integer_part;
            ratio             <= ratio_sum[3:0];
        end
    end

endmodule
