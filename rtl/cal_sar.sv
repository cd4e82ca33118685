// ---------------------------------------------------------------------------
// cal_sar.sv  Start-up downward search of the q bank code
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module cal_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pol,
    input  logic       cmp,
    input  logic       valid,
    output logic [3:0] code,
    output logic       decide,
    output logic       done,
    output logic       at_limit
);

    // reset synchroniser
    logic [1:0] sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};

    wire run = sync[1];

    // ---------------------------------------------------------------- decisions
    // A window tests the code of its clock and is read half a clock after it
    // closes. Von above target means too much capacitance at 50% duty; pol flips
    // this for 35%.
    typedef enum logic [1:0] {PROBE, SEARCH, FINISHED} state_t;

    state_t     state;
    logic       testing;
    logic       tested;
    logic [3:0] tested_code;
    logic       fresh;
    logic       decided_valid;
    logic       decided_keep;
    logic [3:0] decided_code;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            fresh         <= 1'b0;
            decided_valid <= 1'b0;
            decided_keep  <= 1'b0;
            decided_code  <= 4'b1111;
        end else begin
            fresh         <= tested;
            decided_valid <= valid;
            decided_keep  <= pol ? cmp : ~cmp;
            decided_code  <= tested_code;
        end

    // ---------------------------------------------------------------- search
    // The code steps down one per clock and is one below the code under
    // decision, so a kept code comes back up by one. Every search starts with
    // decisions at 1111, which it never leaves while no strobe arrives; a
    // decision without a whole strobe sends the search back there, and the
    // decisions still in flight from below 1111 are then dropped.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            code        <= 4'b1111;
            state       <= PROBE;
            done        <= 1'b0;
            testing     <= 1'b0;
            tested      <= 1'b0;
            tested_code <= 4'b1111;
        end else begin
            tested      <= testing;
            tested_code <= code;
            testing     <= run && state != FINISHED;
            if (run && state != FINISHED && fresh &&
                (state == SEARCH || decided_code == 4'b1111)) begin
                if (!decided_valid) begin
                    code  <= 4'b1111;
                    state <= PROBE;
                end else if (decided_keep || decided_code == 4'd0) begin
                    code    <= decided_code;
                    state   <= FINISHED;
                    done    <= 1'b1;
                    testing <= 1'b0;
                end else if (state == PROBE) begin
                    code  <= decided_code - 4'd1;
                    state <= SEARCH;
                end else begin
                    code <= (decided_code > 4'd1) ? decided_code - 4'd2 : 4'd0;
                end
            end
        end

    // ---------------------------------------------------------------- decide
    // decide is high in the second half of every testing clock. Each edge comes
    // from a single flip-flop, so it has no glitch.
    logic open;
    logic shut;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) open <= 1'b0;
        else        open <= open ^ testing;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) shut <= 1'b0;
        else        shut <= open;

    assign decide   = open ^ shut;
    assign at_limit = done & (code == 4'b0000 || code == 4'b1111);

endmodule
