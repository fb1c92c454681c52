// FB-domain counter and REF watchdog. The FB cycle count leaves in Gray code, so the REF domain can
// sample it through a plain two-flop synchroniser, and REF's own 2-bit Gray phase comes the other way.
// REF_LOST asserts after 8 FB cycles in which that phase never moved, and clears once it moves again.
// Every flop takes FB's falling edge, and reset_n comes already synchronised to it.
module fb_monitor (
    input  logic        clock,
    input  logic        reset_n,
    input  logic [1:0]  ref_phase,
    output logic [12:0] fb_gray,
    output logic        ref_lost
);

    localparam logic [3:0] LOST_CYCLES = 4'd8;

    logic [12:0] fb_count;
    logic [1:0]  phase_synced;
    logic [1:0]  phase_seen;
    logic [3:0]  quiet_cycles;

    // FB cycle count
    always_ff @(negedge clock or negedge reset_n) begin
        if (!reset_n) begin
            fb_count <= 13'd0;
            fb_gray  <= 13'd0;
        end else begin
            fb_count <= fb_count + 13'd1;
            fb_gray  <= (fb_count + 13'd1) ^ ((fb_count + 13'd1) >> 1);
        end
    end

    // REF watchdog
    synchronizer #(.WIDTH(2), .FALLING(1'b1)) phase_synchronizer (
        .clock   (clock),
        .reset_n (reset_n),
        .level   (ref_phase),
        .synced  (phase_synced)
    );

    always_ff @(negedge clock or negedge reset_n) begin
        if (!reset_n) begin
            phase_seen   <= 2'b00;
            quiet_cycles <= 4'd0;
            ref_lost     <= 1'b0;
        end else begin
            phase_seen <= phase_synced;
            if (phase_synced != phase_seen) begin
                quiet_cycles <= 4'd0;
                ref_lost     <= 1'b0;
            end else if (quiet_cycles != LOST_CYCLES - 4'd1) begin
                quiet_cycles <= quiet_cycles + 4'd1;
            end else begin
                ref_lost <= 1'b1;
            end
        end
    end

endmodule
