// Two-flop synchroniser for a level or a Gray-coded word (on the falling clock edge with FALLING)
module synchronizer #(
    parameter int WIDTH   = 1,
    parameter bit FALLING = 1'b0
) (
    input  logic             clock,
    input  logic             reset_n,
    input  logic [WIDTH-1:0] level,
    output logic [WIDTH-1:0] synced
);

    logic [WIDTH-1:0] stage;

    if (FALLING) begin : falling
        always_ff @(negedge clock or negedge reset_n) begin
            if (!reset_n) begin
                stage  <= '0;
                synced <= '0;
            end else begin
                stage  <= level;
                synced <= stage;
            end
        end
    end else begin : rising
        always_ff @(posedge clock or negedge reset_n) begin
            if (!reset_n) begin
                stage  <= '0;
                synced <= '0;
            end else begin
                stage  <= level;
                synced <= stage;
            end
        end
    end

endmodule
