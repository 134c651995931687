// ============================================================================
// cal_sar_reset_tb.sv  Reset of the calibration SAR from unknown state
// ============================================================================

`timescale 1ns / 1ps

module cal_sar_reset_tb;

    // ========================================================================
    // Settings
    // ========================================================================
    localparam realtime ClockPeriod = 20.0;
    localparam int      Instances   = 3;
    localparam int      SearchEdges = 42;
    localparam int      ReportLimit = 20;
    localparam realtime Watchdog    = 1.0e6;

    // ========================================================================
    // Devices
    // ========================================================================
    // The SAR registers start at X, and so does each input but the clock
    // until the instance's own sequence drives it.
    logic       clk;
    logic       rst_n    [Instances];
    logic       decision [Instances];
    logic [5:0] code     [Instances];
    logic       strobe   [Instances];
    logic       done     [Instances];

    for (genvar i = 0; i < Instances; i++) begin : sar
        cal_sar dut (
            .clk      (clk),
            .rst_n    (rst_n[i]),
            .decision (decision[i]),
            .code     (code[i]),
            .strobe   (strobe[i]),
            .done     (done[i])
        );
    end

    initial begin
        clk = 1'b0;
        forever #(ClockPeriod / 2.0) clk = ~clk;
    end

    initial begin
        #(Watchdog);
        $fatal(1, "watchdog: the reset test did not finish");
    end

    // ========================================================================
    // Unknown check at every clock edge
    // ========================================================================
    int      edges_checked;
    int      unknown_outputs;
    bit      armed   [Instances];
    realtime armed_at [Instances];

    task automatic arm(input int i);
        armed[i]    = 1'b1;
        armed_at[i] = $realtime;
    endtask

    // Copy the outputs to a variable first: Icarus 13 reported the
    // concatenation of array words as unknown at the first check while every
    // word was known.
    logic [7:0] outputs;

    always @(posedge clk or negedge clk) begin
        #0.001;
        for (int i = 0; i < Instances; i++) begin
            if (armed[i] && $realtime > armed_at[i]) begin
                outputs = {done[i], strobe[i], code[i]};
                edges_checked++;
                if ($isunknown(outputs)) begin
                    unknown_outputs++;
                    if (unknown_outputs <= ReportLimit)
                        $display("UNKNOWN instance %0d at %0t: code %b strobe %b done %b",
                                 i, $realtime, code[i], strobe[i], done[i]);
                end
            end
        end
    end

    // ========================================================================
    // Comparator stand-ins
    // ========================================================================
    integer seed;

    // Instance 0 is defined from 2 ns after strobe rises to 1 ns past the
    // sampling edge, and X at every other time
    always @(posedge strobe[0]) begin
        #2;
        decision[0] = $random(seed);
        @(posedge clk);
        #1;
        decision[0] = 1'bx;
    end

    // The others hold each result until the next strobe
    always @(posedge strobe[1]) begin
        #2;
        decision[1] = $random(seed);
    end

    always @(posedge strobe[2]) begin
        #2;
        decision[2] = $random(seed);
    end

    task automatic wait_edges(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic release_reset(input int i);
        @(negedge clk);
        #5;
        rst_n[i] = 1'b1;
    endtask

    task automatic reset_pulse(input int i, input realtime delay, input int held, input int after);
        #(delay);
        rst_n[i] = 1'b0;
        wait_edges(held);
        release_reset(i);
        wait_edges(after);
    endtask

    // ========================================================================
    // Instance 0: X inputs for some cycles, X decision around the samples
    // ========================================================================
    task automatic late_reset();
        wait_edges(4);
        #7;
        rst_n[0] = 1'b0;
        arm(0);
        wait_edges(6);
        release_reset(0);
        wait_edges(SearchEdges + 200);

        // Reset after done, then again under the third strobe
        reset_pulse(0, 3, 4, 32);
        reset_pulse(0, 5, 4, SearchEdges + 100);
    endtask

    // ========================================================================
    // Instance 1: reset from time 0, latch unknown until the first strobe
    // ========================================================================
    task automatic reset_from_start();
        rst_n[1] = 1'b0;
        arm(1);
        wait_edges(5);
        release_reset(1);
        wait_edges(SearchEdges + 50);

        // Decision lost after done, X again until the next strobe
        decision[1] = 1'bx;
        wait_edges(200);

        // Reset after done, then again during the wait
        reset_pulse(1, 3, 3, 20);
        reset_pulse(1, 3, 5, SearchEdges + 100);
    endtask

    // ========================================================================
    // Instance 2: X reset, then a pulse shorter than a clock phase
    // ========================================================================
    task automatic short_reset();
        decision[2] = 1'b0;
        wait_edges(3);
        #3;
        rst_n[2] = 1'b0;
        arm(2);
        #4;
        rst_n[2] = 1'b1;
        wait_edges(SearchEdges + 150);
    endtask

    // ========================================================================
    // Sequence
    // ========================================================================
    initial begin
        edges_checked   = 0;
        unknown_outputs = 0;
        seed            = 4409;
        foreach (armed[i])
            armed[i] = 1'b0;

        fork
            late_reset();
            reset_from_start();
            short_reset();
        join

        $display("edges_checked = %0d", edges_checked);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
