// Reset synchroniser, asserted at once and released on the second clock edge (the falling one with FALLING)
module reset_sync #(
    parameter bit FALLING = 1'b0
) (
    input  logic clock,
    input  logic reset_n,
    output logic synced_reset_n
);

    logic stage;

    if (FALLING) begin : falling
        always_ff @(negedge clock or negedge reset_n) begin
            if (!reset_n) begin
                stage          <= 1'b0;
                synced_reset_n <= 1'b0;
            end else begin
                stage          <= 1'b1;
                synced_reset_n <= stage;
            end
        end
    end else begin : rising
        always_ff @(posedge clock or negedge reset_n) begin
            if (!reset_n) begin
                stage          <= 1'b0;
                synced_reset_n <= 1'b0;
            end else begin
                stage          <= 1'b1;
                synced_reset_n <= stage;
            end
        end
    end

endmodule
