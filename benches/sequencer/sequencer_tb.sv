// =============================================================================
// sequencer_tb.sv  self-checking bench of the sequencer
// =============================================================================

`timescale 1ps / 1ps

module sequencer_tb;

    // ---------------------------------------------------------------------------
    // Timing in ps
    // ---------------------------------------------------------------------------
    // Every PD edge lies on a 100 ps grid and never on a clock edge, and every
    // sample lies halfway between grid points, so no event of the bench races
    // another in the same time step.

    localparam longint PERIOD = 64'd20_000_000;  // CHOP_CLK, 50 kHz
    localparam longint HALF   = PERIOD / 2;
    localparam longint STEP   = 64'd100;
    localparam longint PROBE  = 64'd50;
    localparam longint NEAR   = 64'd50;          // steps, 5 ns either side of an edge
    localparam longint WINDOW = 64'd1_000;       // ambiguous fall, see the model

    localparam int unsigned REPORTED = 10;

    // ---------------------------------------------------------------------------
    // Device under test
    // ---------------------------------------------------------------------------

    logic clk = 1'b0;
    logic pd  = 1'b1;
    logic bias_en;
    logic chop_en;
    logic rst;
    logic ready;

    sequencer dut (
        .clk     (clk),
        .pd      (pd),
        .bias_en (bias_en),
        .chop_en (chop_en),
        .rst     (rst),
        .ready   (ready)
    );

    // Rising edges at HALF + k * PERIOD
    always #(HALF) clk = ~clk;

    function automatic longint edge_time(longint index);
        return HALF + index * PERIOD;
    endfunction

    // ---------------------------------------------------------------------------
    // Reference model
    // ---------------------------------------------------------------------------
    // count is the number of rising edges seen with PD low since PD last fell.
    // A PD fall within WINDOW of a rising edge may or may not count that edge
    // in silicon (reset recovery and removal of the flops), so the model then
    // also accepts the count shifted by one, and keeps whichever of the two
    // counts the outputs follow for the rest of that wake.

    int     count     = 0;
    int     shift     = 0;
    logic   [1:0] alive = 2'b11;
    longint last_edge = -PERIOD;
    longint last_fall = -PERIOD;

    always @(posedge clk) begin
        last_edge = $time;
        if (!pd) begin
            count = count + 1;
            if (count == 1 && $time - last_fall < WINDOW)
                shift = -1;
        end
    end

    always @(negedge pd) begin
        count     = 0;
        last_fall = $time;
        shift     = ($time - last_edge < WINDOW) ? 1 : 0;
        alive     = 2'b11;
    end

    // Outputs as {bias_en, chop_en, rst, ready}
    function automatic logic [3:0] expected(logic powered_down, int edges);
        if (powered_down)
            return 4'b0010;
        return {edges >= 2, edges >= 3, edges < 6, edges >= 8};
    endfunction

    // ---------------------------------------------------------------------------
    // Checker
    // ---------------------------------------------------------------------------

    int unsigned samples  = 0;
    int unsigned failures = 0;
    int unsigned ambiguous = 0;
    int unsigned shifted   = 0;

    function automatic int unsigned differing(logic [3:0] a, logic [3:0] b);
        return $countones(a ^ b);
    endfunction

    task automatic check();
        logic [3:0] seen;
        logic [3:0] nominal;
        logic [3:0] other;
        logic       nominal_ok;
        logic       shifted_ok;

        seen    = {bias_en, chop_en, rst, ready};
        nominal = expected(pd, count);
        other   = expected(pd, count + shift);
        samples = samples + 1;
        if (nominal != other)
            ambiguous = ambiguous + 1;

        nominal_ok = alive[0] && seen == nominal;
        shifted_ok = alive[1] && seen == other;
        if (shifted_ok && !nominal_ok)
            shifted = shifted + 1;
        if (nominal_ok || shifted_ok) begin
            alive = {shifted_ok, nominal_ok};
        end else begin
            failures = failures + differing(seen, alive[0] ? nominal : other);
            if (failures <= REPORTED)
                $display("mismatch at %0d ps, pd %b, %0d edges: seen %b, expected %b",
                         $time, pd, count, seen, alive[0] ? nominal : other);
        end
    endtask

    initial begin
        #(PROBE);
        check();
    end

    // Each cycle just before and after the rising edge and mid-period
    always @(posedge clk) begin
        #(PROBE);
        check();
    end

    always @(negedge clk) begin
        #(PROBE);
        check();
        #(HALF - 2 * PROBE);
        check();
    end

    // PD is asynchronous, so every edge of it is checked too
    always @(pd) begin
        #(PROBE);
        check();
    end

    // ---------------------------------------------------------------------------
    // Random numbers
    // ---------------------------------------------------------------------------
    // A fixed xorshift32 keeps the stimulus the same on every simulator.

    logic [31:0] seed = 32'h5EC0_0001;

    function automatic longint below(longint limit);
        seed = seed ^ (seed << 13);
        seed = seed ^ (seed >> 17);
        seed = seed ^ (seed << 5);
        return longint'(seed) % limit;
    endfunction

    // Phase after an edge, anywhere in the period but on the edge
    function automatic longint phase();
        return STEP * (1 + below(PERIOD / STEP - 1));
    endfunction

    // Offset of a few ns either side of an edge, never zero
    function automatic longint near_edge();
        longint offset = STEP * (1 + below(NEAR));
        return below(2) == 0 ? offset : -offset;
    endfunction

    // Width shorter than a cycle
    function automatic longint runt_width();
        return below(3) == 0 ? STEP * (1 + below(2 * NEAR))
                             : STEP * (1 + below(PERIOD / STEP - 1));
    endfunction

    // ---------------------------------------------------------------------------
    // Stimulus
    // ---------------------------------------------------------------------------
    // anchor is the rising edge that the next PD event is placed after.

    longint anchor = 0;

    task automatic drive(logic level, longint at);
        if (at <= $time)
            $fatal(1, "stimulus event at %0d ps is not after %0d ps", at, $time);
        if ((at - HALF) % PERIOD == 0)
            $fatal(1, "stimulus event at %0d ps falls on a clock edge", at);
        #(at - $time);
        pd = level;
    endtask

    task automatic drive_after(logic level, longint edges, longint offset);
        anchor = anchor + edges;
        drive(level, edge_time(anchor) + offset);
    endtask

    // Keeps a runt off the clock edge that it would end on
    function automatic longint off_edge(longint at);
        return ((at - HALF) % PERIOD == 0) ? at + STEP : at;
    endfunction

    task automatic runt();
        longint start;
        longint width;
        longint finish;

        width = runt_width();
        case (below(3))
            0: begin
                start  = edge_time(anchor) + near_edge();
                finish = off_edge(start + width);
            end
            1: begin
                finish = edge_time(anchor) + near_edge();
                start  = off_edge(finish - width);
            end
            default: begin
                start  = edge_time(anchor) + near_edge();
                finish = off_edge(start + STEP * (1 + below(2 * NEAR)));
            end
        endcase
        drive(1'b1, start);
        drive(1'b0, finish);
        anchor = (finish - HALF) / PERIOD;
    endtask

    initial begin
        // PD high through more than a whole wake, then whole wakes
        drive_after(1'b0, 12, phase());
        repeat (20) begin
            drive_after(1'b1, 12 + below(4), phase());
            drive_after(1'b0, 1 + below(3), phase());
        end

        // Pulses of one to several cycles that cut the wake at every step
        repeat (150) begin
            drive_after(1'b1, 1 + below(11), phase());
            drive_after(1'b0, 1 + below(5), phase());
        end

        // Runts near the clock edges, each after a partial or whole wake
        repeat (150) begin
            anchor = anchor + 3 + below(12);
            runt();
        end

        // PD released just after or just before an edge, then a whole wake
        repeat (40) begin
            drive_after(1'b1, 12, phase());
            drive_after(1'b0, 2 + below(4), near_edge());
        end

        // PD held high, then held low long after READY
        drive_after(1'b1, 12, phase());
        drive_after(1'b0, 20, phase());
        anchor = anchor + 40;
        #(edge_time(anchor) + HALF - $time);

        $display("checked %0d samples in %0d cycles, %0d ambiguous, %0d on the shifted count",
                 samples, anchor, ambiguous, shifted);
        $display("sequencer.failures = %0d", failures);
        $finish;
    end

endmodule
