// ---------------------------------------------------------------------------
// cal_sar.sv  Start-up successive search of the q bank code
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module cal_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pol,
    input  logic       cmp,
    output logic [3:0] code,
    output logic       decide,
    output logic       done,
    output logic       at_limit
);

    localparam logic [1:0] SETTLE_LAST = 2'd2;

    // reset synchroniser
    logic [1:0] sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};

    wire run = sync[1];

    // search
    logic [1:0] bit_index;
    logic [1:0] wait_count;
    logic       window;
    logic       searching;

    // Von above target means too much capacitance at 50% duty; pol flips this for 35%.
    wire keep_bit = pol ? cmp : ~cmp;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            code       <= 4'b1000;
            bit_index  <= 2'd3;
            wait_count <= 2'd0;
            window     <= 1'b0;
            searching  <= 1'b1;
            done       <= 1'b0;
        end else if (run && searching) begin
            if (window) begin
                window     <= 1'b0;
                wait_count <= 2'd0;
                code[bit_index] <= keep_bit;
                if (bit_index == 2'd0) begin
                    searching <= 1'b0;
                    done      <= 1'b1;
                end else begin
                    code[bit_index - 2'd1] <= 1'b1;
                    bit_index <= bit_index - 2'd1;
                end
            end else if (wait_count == SETTLE_LAST) begin
                window <= 1'b1;
            end else begin
                wait_count <= wait_count + 2'd1;
            end
        end

    // decide window: first half of the decision clock only
    // Clearing it on the falling edge keeps every strobe clear of the registering edge.
    logic window_late;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) window_late <= 1'b0;
        else        window_late <= window;

    assign decide   = window & ~window_late;
    assign at_limit = done & (code == 4'b0000 || code == 4'b1111);

endmodule
