// =============================================================================
// sequencer_reset_tb.sv  reset and power-up test of the sequencer
// =============================================================================

`timescale 1ps / 1ps

module sequencer_reset_tb;

    // ---------------------------------------------------------------------------
    // Timing in ps
    // ---------------------------------------------------------------------------

    localparam longint PERIOD = 64'd20_000_000;  // CHOP_CLK, 50 kHz
    localparam longint HALF   = PERIOD / 2;
    localparam longint SETTLE = 64'd1_000;       // first sample after time 0
    localparam longint GRID   = 64'd1_000_000;   // samples between clock edges
    localparam longint PROBE  = 64'd50;

    localparam int STATES     = 256;
    localparam int CYCLES     = 10;
    localparam int WAKE_EDGES = 8;

    // ---------------------------------------------------------------------------
    // Devices under test
    // ---------------------------------------------------------------------------
    // reset sees PD high from time 0. powerup keeps PD low and is loaded with
    // every register state in turn. No register of either is initialised.

    logic clk;
    logic pd;
    logic pd_low;
    logic [3:0] outputs;
    logic [3:0] powerup_outputs;

    sequencer reset (
        .clk     (clk),
        .pd      (pd),
        .bias_en (outputs[3]),
        .chop_en (outputs[2]),
        .rst     (outputs[1]),
        .ready   (outputs[0])
    );

    sequencer powerup (
        .clk     (clk),
        .pd      (pd_low),
        .bias_en (powerup_outputs[3]),
        .chop_en (powerup_outputs[2]),
        .rst     (powerup_outputs[1]),
        .ready   (powerup_outputs[0])
    );

    // PD and the clock leave the unknown state at time 0, as at the end of a
    // supply ramp with PD held high.
    initial begin
        pd     = 1'b1;
        pd_low = 1'b0;
        clk    = 1'b0;
        forever #(HALF) clk = ~clk;
    end

    // ---------------------------------------------------------------------------
    // Unknown outputs with PD high from time 0
    // ---------------------------------------------------------------------------

    int unsigned samples = 0;
    int unsigned unknown = 0;
    logic        done    = 1'b0;

    task automatic sample();
        samples = samples + 1;
        for (int bit_index = 0; bit_index < 4; bit_index++)
            if ($isunknown(outputs[bit_index])) begin
                unknown = unknown + 1;
                if (unknown <= 10)
                    $display("unknown output %0d at %0d ps: %b", bit_index, $time, outputs);
            end
    endtask

    // On every clock edge and on a 1 us grid between them
    initial begin
        #(SETTLE);
        while (!done) begin
            sample();
            #(GRID);
        end
    end

    always @(clk) if (!done && $time >= SETTLE) begin
        #(PROBE);
        sample();
    end

    always @(pd) if (!done && $time >= SETTLE) begin
        #(PROBE);
        sample();
    end

    // PD high, a whole wake, a pulse of three cycles, a whole wake, a 50 ns
    // pulse and a last whole wake
    initial begin
        #(HALF + 5 * PERIOD + 64'd4_321_000);
        pd = 1'b0;
        #(12 * PERIOD);
        pd = 1'b1;
        #(3 * PERIOD);
        pd = 1'b0;
        #(12 * PERIOD);
        pd = 1'b1;
        #(64'd50_000);
        pd = 1'b0;
        #(12 * PERIOD);
        done = 1'b1;
    end

    // ---------------------------------------------------------------------------
    // Power-up with PD low from every register state
    // ---------------------------------------------------------------------------
    // The state is loaded mid-period. Edge 0 is the load itself, and a wake
    // from reset raises READY on edge 8.

    int unsigned early       = 0;
    int unsigned at_load     = 0;
    int unsigned never       = 0;
    int unsigned dropped     = 0;
    int unsigned powerup_unknown = 0;
    int unsigned first_ready [0:CYCLES + 1];

    initial begin
        int      first;
        logic    was_ready;
        logic [7:0] state;

        for (int index = 0; index <= CYCLES + 1; index++)
            first_ready[index] = 0;

        for (int index = 0; index < STATES; index++) begin
            state = index[7:0];
            @(negedge clk);
            powerup.sync    = state[7:6];
            powerup.step    = state[5:3];
            powerup.chop_q  = state[2];
            powerup.rst_q   = state[1];
            powerup.ready_q = state[0];

            first     = CYCLES + 1;
            was_ready = 1'b0;
            for (int edge_count = 0; edge_count <= CYCLES; edge_count++) begin
                if (edge_count > 0)
                    @(posedge clk);
                #(PROBE);
                if ($isunknown(powerup_outputs))
                    powerup_unknown = powerup_unknown + 1;
                if (powerup_outputs[0] === 1'b1 && first > CYCLES)
                    first = edge_count;
                if (was_ready && powerup_outputs[0] !== 1'b1)
                    dropped = dropped + 1;
                was_ready = powerup_outputs[0] === 1'b1;
            end

            first_ready[first] = first_ready[first] + 1;
            if (first < WAKE_EDGES)
                early = early + 1;
            if (first == 0)
                at_load = at_load + 1;
            if (first > CYCLES)
                never = never + 1;
        end

        wait (done);
        $display("checked %0d samples from %0d ps with PD high from time 0",
                 samples, SETTLE);
        $display("power-up with PD low: %0d states, READY first high on edge:", STATES);
        for (int index = 0; index <= CYCLES; index++)
            if (first_ready[index] != 0)
                $display("  edge %0d: %0d states", index, first_ready[index]);
        $display("  never within %0d edges: %0d states", CYCLES, never);
        $display("  READY high at load: %0d states, READY falling again: %0d times",
                 at_load, dropped);
        $display("  READY before edge 7: %0d states", early - first_ready[WAKE_EDGES - 1]);
        $display("  unknown outputs: %0d samples", powerup_unknown);
        $display("sequencer.powerup_ready_early = %0d", early);
        $display("sequencer.unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
