// Feedback-clock domain: the triangle profile and the MASH that set RATIO once per MMD cycle. Every
// flop takes FB's falling edge, so RATIO changes there and the MMD, which retimes RATIO with its own
// output, sees a settled word. The run enable and SSC_EN cross from REF through two-flop
// synchronisers, and DEPTH and PHASE are quasi-static words taken under them. N comes with a toggle
// handshake: the REF side holds ratio_word still from its request toggle until the acknowledge has
// come back, and the word is taken here once the toggle has passed two flops.
module modulator (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        enable,
    input  logic        spread_enable,
    input  logic [3:0]  ratio_word,
    input  logic        ratio_request,
    input  logic [7:0]  depth,
    input  logic [10:0] start_phase,
    output logic        ratio_acknowledge,
    output logic [3:0]  ratio
);

    logic        active;
    logic        spreading;
    logic        request_synced;
    logic        ratio_load;
    logic [3:0]  integer_part;
    logic [25:0] fraction;
    logic        quiet;
    logic signed [2:0] dither;

    synchronizer #(.FALLING(1'b1)) enable_synchronizer (
        .clock   (clock),
        .reset_n (reset_n),
        .level   (enable),
        .synced  (active)
    );

    synchronizer #(.FALLING(1'b1)) spread_synchronizer (
        .clock   (clock),
        .reset_n (reset_n),
        .level   (spread_enable),
        .synced  (spreading)
    );

    // N handshake
    synchronizer #(.FALLING(1'b1)) request_synchronizer (
        .clock   (clock),
        .reset_n (reset_n),
        .level   (ratio_request),
        .synced  (request_synced)
    );

    assign ratio_load = request_synced != ratio_acknowledge;

    always_ff @(negedge clock or negedge reset_n) begin
        if (!reset_n)
            ratio_acknowledge <= 1'b0;
        else
            ratio_acknowledge <= request_synced;
    end

    triangle_profile profile (
        .clock         (clock),
        .reset_n       (reset_n),
        .active        (active),
        .spread_enable (spreading),
        .ratio_load    (ratio_load),
        .ratio_word    (ratio_word),
        .depth         (depth),
        .start_phase   (start_phase),
        .integer_part  (integer_part),
        .fraction      (fraction),
        .quiet         (quiet)
    );

    mash11 mash (
        .clock        (clock),
        .reset_n      (reset_n),
        .quiet        (quiet),
        .integer_part (integer_part),
        .fraction     (fraction),
        .ratio        (ratio),
        .dither       (dither)
    );

endmodule
