// ---------------------------------------------------------------------------
// sar_reset.sv  Reset test of cal_sar for unknown outputs
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module sar_reset;

    localparam real HALF_NS   = 1000.0 / 87.5 / 2.0;
    localparam real RF_NS     = 1.0 / 1.4;
    localparam real SAMPLE_NS = 0.05;

    logic       clk   = 1'b0;
    logic       rst_n;
    logic       pol   = 1'b0;
    logic       strobe = 1'b0;
    logic       cmp;
    logic       valid;
    logic [3:0] code;
    logic       decide;
    logic       done;
    logic       at_limit;
    real        von_v;

    cal_sar dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .pol      (pol),
        .cmp      (cmp),
        .valid    (valid),
        .code     (code),
        .decide   (decide),
        .done     (done),
        .at_limit (at_limit)
    );

    strongarm_model comparator (
        .decide (decide),
        .strobe (strobe),
        .pol    (pol),
        .von_v  (von_v),
        .cmp    (cmp),
        .valid  (valid)
    );

    // ---------------------------------------------------------------- sources
    always #(HALF_NS) clk = ~clk;

    // RF runs from t = 0; the strobe sits inside every on-time.
    always begin
        #(0.10 * RF_NS) strobe = 1'b1;
        #(0.20 * RF_NS) strobe = 1'b0;
        #(0.70 * RF_NS);
    end

    // Von rises with code at 50% duty and falls with it at 35%, crossing the
    // target between codes 6 and 7 and between codes 9 and 10.
    always @(code, pol)
        if ($isunknown(code)) von_v = 1.0;
        else if (!pol)        von_v = -0.300 + 0.060 * code;
        else                  von_v =  0.650 - 0.060 * code;

    // ---------------------------------------------------------------- unknowns
    // Each output (code as one) counts once per sample at which it holds an x
    // or z, and once per change to such a value between samples.
    int unknown_outputs = 0;

    function automatic int unknown_count();
        return $isunknown(code) + $isunknown(decide) + $isunknown(done) + $isunknown(at_limit);
    endfunction

    initial begin
        #(SAMPLE_NS);
        forever begin
            unknown_outputs += unknown_count();
            #(SAMPLE_NS);
        end
    end

    always @(code, decide, done, at_limit)
        if ($realtime >= SAMPLE_NS && unknown_count() > 0) begin
            unknown_outputs++;
            $display("unknown output at %0.3f ns: code %b decide %b done %b at_limit %b",
                     $realtime, code, decide, done, at_limit);
        end

    // ---------------------------------------------------------------- sequence
    int searches = 0;

    task automatic search(input string name, input logic [3:0] expected);
        fork : wait_done
            @(posedge done);
            #400;
        join_any
        disable wait_done;
        #0.1;
        if (!done)
            $fatal(1, "sar_reset: %s never ended, so the test did not cover a whole search", name);
        if (code !== expected)
            $display("note: %s ended at code %0d, expected %0d", name, code, expected);
        searches++;
        #100;
    endtask

    // rst_n leaves its power-up x for 0 at t = 0, after every process has
    // started, so that the asynchronous reset sees the edge.
    initial begin
        #0 rst_n = 1'b0;
        #50 rst_n = 1'b1;
        search("search at pol low", 4'd6);

        // reset in the middle of a search
        rst_n = 1'b0;
        #20 rst_n = 1'b1;
        #80 rst_n = 1'b0;
        #10 rst_n = 1'b1;
        search("search after a reset in its middle", 4'd6);

        // pol high, released on a rising clock edge
        rst_n = 1'b0;
        pol   = 1'b1;
        @(posedge clk) rst_n = 1'b1;
        search("search at pol high", 4'd9);

        $display("searches = %0d", searches);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
