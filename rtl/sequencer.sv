// =============================================================================
// sequencer.sv  wake-up sequencer of bias, reset and READY
// =============================================================================

module sequencer (
    input  logic clk,
    input  logic pd,
    output logic bias_en,
    output logic chop_en,
    output logic rst,
    output logic ready
);

    // ---------------------------------------------------------------------------
    // Step counter
    // ---------------------------------------------------------------------------

    localparam logic [2:0] CHOP_STEP  = 3'd1;
    localparam logic [2:0] LOOP_STEP  = 3'd4;
    localparam logic [2:0] READY_STEP = 3'd6;

    logic [1:0] sync;
    logic [2:0] step;
    logic [2:0] step_next;
    logic       chop_q;
    logic       rst_q;
    logic       ready_q;
    logic       run;

    // Both synchroniser flops must be set, so a runt PD pulse that clears only
    // one of them restarts the sequence instead of skipping a cycle.
    assign run = sync[1] & sync[0];

    always_comb begin
        if (!run || step > READY_STEP)
            step_next = 3'd0;
        else if (step == READY_STEP)
            step_next = READY_STEP;
        else
            step_next = step + 3'd1;
    end

    // ---------------------------------------------------------------------------
    // Registers
    // ---------------------------------------------------------------------------

    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            sync    <= 2'b00;
            step    <= 3'd0;
            chop_q  <= 1'b0;
            rst_q   <= 1'b1;
            ready_q <= 1'b0;
        end else begin
            sync    <= {sync[0], 1'b1};
            step    <= step_next;
            chop_q  <= step_next >= CHOP_STEP;
            rst_q   <= step_next < LOOP_STEP;
            ready_q <= step_next == READY_STEP;
        end
    end

    // ---------------------------------------------------------------------------
    // Outputs
    // ---------------------------------------------------------------------------
    // Each output is a monotone gate of flop outputs. PD moves every input the
    // same way, so no output glitches, and READY can only be high while chop_en
    // is high and rst is low, whatever state a short PD pulse leaves behind.

    assign bias_en = run;
    assign chop_en = run & chop_q;
    assign rst     = rst_q | ~chop_en;
    assign ready   = ready_q & chop_en & ~rst_q;

endmodule
