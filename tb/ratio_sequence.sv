// Dumps the modulator's RATIO and profile on every feedback cycle with the spread on
`timescale 1ns / 1ps

module ratio_sequence;

    logic        clock;
    logic        reset_n;
    logic        enable;
    logic        spread_enable;
    logic [3:0]  ratio_n;
    logic        ratio_request;
    logic        ratio_acknowledge;
    logic [7:0]  depth;
    logic [10:0] start_phase;
    logic [3:0]  ratio;

    int n_value;
    int depth_value;
    int cycles;
    int handle;
    int waited;
    string path;

    modulator dut (
        .clock             (clock),
        .reset_n           (reset_n),
        .enable            (enable),
        .spread_enable     (spread_enable),
        .ratio_word        (ratio_n),
        .ratio_request     (ratio_request),
        .depth             (depth),
        .start_phase       (start_phase),
        .ratio_acknowledge (ratio_acknowledge),
        .ratio             (ratio)
    );

    initial begin
        clock = 1'b0;
        forever #10 clock = !clock;
    end

    initial begin
        if (!$value$plusargs("n=%d", n_value))
            n_value = 10;
        if (!$value$plusargs("depth=%d", depth_value))
            depth_value = 161;
        if (!$value$plusargs("cycles=%d", cycles))
            cycles = 4 * 1536;
        if (!$value$plusargs("out=%s", path))
            path = "ratio_sequence.txt";

        reset_n       = 1'b0;
        enable        = 1'b0;
        spread_enable = 1'b0;
        ratio_request = 1'b0;
        ratio_n       = 4'(n_value);
        depth         = 8'(depth_value);
        start_phase   = 11'd0;
        repeat (4) @(posedge clock);
        reset_n = 1'b1;

        // N through the modulator's handshake, as the REF side hands it over
        ratio_request = 1'b1;
        while (ratio_acknowledge !== 1'b1)
            @(posedge clock);
        repeat (4) @(posedge clock);
        enable        = 1'b1;
        spread_enable = 1'b1;

        // Start at the first cycle off the quiet top
        waited = 0;
        while (dut.profile.quiet !== 1'b0 && waited < 100) begin
            @(posedge clock);
            waited++;
        end
        if (waited >= 100)
            $fatal(1, "the profile never started");

        handle = $fopen(path, "w");
        if (handle == 0)
            $fatal(1, "cannot write %s", path);
        $fdisplay(handle, "# n %0d depth %0d", n_value, depth_value);
        $fdisplay(handle, "# phase integer fraction ratio");

        // Sample mid-cycle, away from the clock edge
        repeat (cycles) begin
            @(posedge clock);
            if ((^dut.profile.phase) === 1'bx || (^dut.profile.integer_part) === 1'bx
                || (^dut.profile.fraction) === 1'bx || (^ratio) === 1'bx)
                $fatal(1, "unknown value in the sequence");
            $fdisplay(handle, "%0d %0d %0d %0d", dut.profile.phase, dut.profile.integer_part,
                      dut.profile.fraction, ratio);
        end
        $fclose(handle);
        $finish;
    end

endmodule
