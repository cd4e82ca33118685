// ---------------------------------------------------------------------------
// strongarm_model.sv  Behavioural StrongARM decision for logic benches
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module strongarm_model #(
    parameter real TARGET_V    = 0.075,
    parameter real PRESET_NS   = 0.3,
    parameter real DECISION_NS = 0.1
) (
    input  logic decide,
    input  logic strobe,
    input  logic pol,
    input  real  von_v,
    output logic cmp,
    output logic valid
);

    logic armed;

    initial begin
        cmp   = 1'b0;
        valid = 1'b0;
        armed = 1'b0;
    end

    // preset
    always @(posedge decide) begin
        armed = 1'b0;
        cmp   <= #(PRESET_NS) pol;
        valid <= #(PRESET_NS) 1'b0;
    end

    // A strobe counts only when it rises and falls inside the window, and the
    // latch is retimed on its falling edge.
    always @(posedge strobe)
        armed = decide;

    always @(negedge strobe)
        if (decide && armed) begin
            cmp   <= #(DECISION_NS) (von_v > TARGET_V);
            valid <= #(DECISION_NS) 1'b1;
        end

endmodule
