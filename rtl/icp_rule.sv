// K-to-ICP rule. The pump gives 9.4 uA + 1.6 uA·code, and fc follows Icp·K/(2N), which the band
// search reads as the count difference D between VREF_LO and VREF_HI. We pick the code whose
// (94 + 16·code)·D, in 0.1 uA counts, lies nearest 42025, 95% of the 20 uA·221.2 of the loop's
// design point (fc = 0.9 MHz), because the local K at the lock sits above the chord K that D reads.
// The walk adds 16·D a cycle and takes at most 16 cycles.
module icp_rule (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       start,
    input  logic [8:0] difference,
    output logic       done,
    output logic [3:0] code
);

    localparam logic [17:0] TARGET = 18'd42025;

    logic        busy;
    logic [17:0] product;
    logic [17:0] previous;
    logic [17:0] step;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            busy     <= 1'b0;
            done     <= 1'b0;
            code     <= 4'd8;
            product  <= 18'd0;
            previous <= 18'd0;
            step     <= 18'd0;
        end else begin
            done <= 1'b0;

            if (start) begin
                busy     <= 1'b1;
                code     <= 4'd0;
                product  <= 18'd94 * difference;
                previous <= 18'd0;
                step     <= 18'd16 * difference;
            end else if (busy) begin
                if (product >= TARGET) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                    if (code != 4'd0 && TARGET - previous < product - TARGET)
                        code <= code - 4'd1;
                end else if (code == 4'd15) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end else begin
                    code     <= code + 4'd1;
                    previous <= product;
                    product  <= product + step;
                end
            end
        end
    end

endmodule
