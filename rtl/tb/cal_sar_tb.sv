// ============================================================================
// cal_sar_tb.sv  Self-checking bench of the calibration SAR
// ============================================================================

`timescale 1ns / 1ps

module cal_sar_tb;

    // ========================================================================
    // Settings
    // ========================================================================

    // Edges are rising clock edges counted from reset release, the first one
    // after release being edge 1.
    localparam realtime ClockPeriod  = 20.0;
    localparam int      FirstStrobe  = 26;
    localparam int      BitCycles    = 3;
    localparam int      DoneEdge     = 42;
    localparam int      Bits         = 6;
    localparam int      HoldCycles   = 100;
    localparam int      LongHold     = 10000;

    localparam real     NominalStep  = 5.0e-3;
    localparam real     LowStep      = 4.0e-3;
    localparam real     HighStep     = 6.5e-3;
    localparam real     OffsetSigma  = 2.0e-3;
    localparam real     WorstOffset  = 6.0e-3;
    localparam real     NoiseRms     = 1.0e-3;
    localparam real     NoiseSigmas  = 6.0;
    localparam real     FrontEndSpan = 40.0e-3;
    localparam int      NoiseRuns    = 600;
    localparam int      NearBoundary = 200;

    localparam integer  CaseSeed     = 20211;
    localparam int      ReportLimit  = 40;
    localparam realtime Watchdog     = 200.0e6;

    // ========================================================================
    // Device and model
    // ========================================================================
    logic       clk;
    logic       rst_n;
    wire        decision;
    logic [5:0] code;
    logic       strobe;
    logic       done;

    real        output_offset;
    real        comparator_offset;
    real        noise_rms;
    real        late_settle;

    cal_sar dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .decision (decision),
        .code     (code),
        .strobe   (strobe),
        .done     (done)
    );

    frontend_model #(
        .Step      (NominalStep),
        .HalfUnit  (NominalStep / 2.0),
        .NoiseSeed (7321)
    ) model (
        .code              (code),
        .strobe            (strobe),
        .done              (done),
        .output_offset     (output_offset),
        .comparator_offset (comparator_offset),
        .noise_rms         (noise_rms),
        .late_settle       (late_settle),
        .decision          (decision)
    );

    initial begin
        clk = 1'b0;
        forever #(ClockPeriod / 2.0) clk = ~clk;
    end

    initial begin
        #(Watchdog);
        $fatal(1, "watchdog: the bench did not finish");
    end

    // ========================================================================
    // Tallies
    // ========================================================================
    int    checks;
    int    failures;
    string case_name;

    function automatic void check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= ReportLimit)
                $display("FAIL %s: %s", case_name, what);
        end
    endfunction

    // ========================================================================
    // Recording of one search
    // ========================================================================
    int         edge_count;
    realtime    edge_time;
    logic       edge_decision;

    int         rise_edge     [$];
    int         fall_edge     [$];
    logic [5:0] trial_code    [$];
    logic       kept_decision [$];
    int         code_edge     [$];
    int         done_edge     [$];
    int         off_edge_changes;

    // Edge count and sampled decision
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            edge_count = 0;
        end else begin
            edge_count    = edge_count + 1;
            edge_time     = $realtime;
            edge_decision = decision;
        end
    end

    function automatic void clear_records();
        rise_edge.delete();
        fall_edge.delete();
        trial_code.delete();
        kept_decision.delete();
        code_edge.delete();
        done_edge.delete();
        off_edge_changes = 0;
    endfunction

    function automatic void note_timing();
        if ($realtime != edge_time)
            off_edge_changes++;
    endfunction

    // Output changes while out of reset
    always @(strobe) begin
        if (rst_n === 1'b1) begin
            note_timing();
            if (strobe === 1'b1) begin
                rise_edge.push_back(edge_count);
                trial_code.push_back(code);
            end else begin
                fall_edge.push_back(edge_count);
                kept_decision.push_back(edge_decision);
            end
        end
    end

    always @(code) begin
        if (rst_n === 1'b1) begin
            note_timing();
            code_edge.push_back(edge_count);
        end
    end

    always @(done) begin
        if (rst_n === 1'b1) begin
            note_timing();
            done_edge.push_back(edge_count);
        end
    end

    // ========================================================================
    // Reference DAC and expected code
    // ========================================================================
    real dac_step;
    real dac_error [Bits];

    // Fill dac_error first
    task automatic apply_dac(input real step);
        dac_step        = step;
        model.step      = step;
        model.half_unit = step / 2.0;
        for (int k = 0; k < Bits; k++)
            model.weight_error[k] = dac_error[k];
    endtask

    task automatic set_linear_dac(input real step);
        foreach (dac_error[k])
            dac_error[k] = 0.0;
        apply_dac(step);
    endtask

    function automatic real reference_level(input int value);
        real level = 0.0;
        for (int k = 0; k < Bits; k++)
            if ((value >> k) & 1)
                level += dac_step * (1 << k) * (1.0 + dac_error[k]);
        return level;
    endfunction

    // Comparator verdict at a trial code, half unit in place
    function automatic bit reference_decision(input int value, input real offset);
        return offset - (reference_level(value) - reference_level(32)) + dac_step / 2.0 > 0.0;
    endfunction

    function automatic bit reference_monotonic();
        for (int value = 0; value < 63; value++)
            if (reference_level(value + 1) <= reference_level(value))
                return 1'b0;
        return 1'b1;
    endfunction

    // A monotonic DAC ends on the highest code that still reads high, which
    // is the number of codes from 1 up that read high. Otherwise the code is
    // the one among all 64 whose every bit agrees with the verdict at its own
    // trial code.
    function automatic int expected_code(input real offset);
        int count = 0;
        int found = -1;

        if (reference_monotonic()) begin
            for (int value = 1; value < 64; value++)
                count += reference_decision(value, offset);
            return count;
        end

        for (int value = 0; value < 64; value++) begin
            bit consistent = 1'b1;
            for (int k = 0; k < Bits; k++) begin
                int trial = ((value >> (k + 1)) << (k + 1)) | (1 << k);
                if (reference_decision(trial, offset) != ((value >> k) & 1))
                    consistent = 1'b0;
            end
            if (consistent)
                found = (found < 0) ? value : 64;
        end
        return found;
    endfunction

    function automatic bit near_boundary(input real offset);
        real position = offset / dac_step + 32.5;
        return (position > 0.5) && (position < 63.5) &&
               ($abs(position - $floor(position + 0.5)) < 0.005);
    endfunction

    // ========================================================================
    // Reset and one search
    // ========================================================================
    function automatic void check_reset_values(input string where);
        check(code === 6'd32 && strobe === 1'b0 && done === 1'b0,
              $sformatf("%s: code %b strobe %b done %b, not reset values",
                        where, code, strobe, done));
    endfunction

    // Assert a quarter cycle after a rising edge so that no edge coincides
    task automatic hold_reset(input int cycles);
        @(posedge clk);
        #(ClockPeriod / 4.0);
        rst_n = 1'b0;
        #1;
        check_reset_values("on assertion");
        repeat (cycles) begin
            @(posedge clk);
            #1;
            check_reset_values("while held");
        end
    endtask

    // Release a quarter cycle before a rising edge
    task automatic release_reset();
        @(negedge clk);
        #(ClockPeriod / 4.0);
        clear_records();
        rst_n = 1'b1;
    endtask

    task automatic wait_edges(input int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    function automatic bit sample_edge(input int value);
        return value >= FirstStrobe + 1 && value <= DoneEdge &&
               (value - FirstStrobe - 1) % BitCycles == 0;
    endfunction

    // Checks on one finished search; expected < 0 skips the code check and
    // residual_limit <= 0 skips the residual check.
    task automatic check_search(input int expected, input real residual_limit, input int hold);
        logic [5:0] final_code = code;
        int         misplaced  = 0;
        int         late       = 0;
        int         done_at;
        real        residual;

        // Strobe count, width and cycle
        check(rise_edge.size() == Bits && fall_edge.size() == Bits,
              $sformatf("%0d strobe rises and %0d falls, not %0d",
                        rise_edge.size(), fall_edge.size(), Bits));
        for (int i = 0; i < rise_edge.size() && i < Bits; i++)
            check(rise_edge[i] == FirstStrobe + BitCycles * i,
                  $sformatf("strobe %0d rose on edge %0d, not %0d",
                            i, rise_edge[i], FirstStrobe + BitCycles * i));
        for (int i = 0; i < fall_edge.size() && i < Bits; i++)
            check(fall_edge[i] == FirstStrobe + BitCycles * i + 1,
                  $sformatf("strobe %0d fell on edge %0d, not %0d",
                            i, fall_edge[i], FirstStrobe + BitCycles * i + 1));

        // Done edge
        done_at = done_edge.size() ? done_edge[0] : DoneEdge;
        check(done_edge.size() >= 1 && done_at == DoneEdge,
              $sformatf("done rose on edge %0d, not %0d",
                        done_edge.size() ? done_at : -1, DoneEdge));

        // Trial code at each strobe and the bit kept
        for (int i = 0; i < trial_code.size() && i < Bits; i++) begin
            int         k     = Bits - 1 - i;
            logic [5:0] trial = ((final_code >> (k + 1)) << (k + 1)) | (6'd1 << k);
            check(trial_code[i] === trial,
                  $sformatf("trial code %b under strobe %0d, not %b", trial_code[i], i, trial));
        end
        for (int i = 0; i < kept_decision.size() && i < Bits; i++) begin
            int k = Bits - 1 - i;
            check(final_code[k] === kept_decision[i],
                  $sformatf("bit %0d is %b but the decision at its sampling edge was %b",
                            k, final_code[k], kept_decision[i]));
        end

        // Code moves only on sampling edges, nothing after done
        foreach (code_edge[j])
            if (!sample_edge(code_edge[j]))
                misplaced++;
        check(misplaced == 0, $sformatf("code moved on %0d edges that sample no decision", misplaced));

        foreach (code_edge[j])
            late += code_edge[j] > done_at;
        foreach (rise_edge[j])
            late += rise_edge[j] > done_at;
        foreach (fall_edge[j])
            late += fall_edge[j] > done_at;
        foreach (done_edge[j])
            late += done_edge[j] > done_at;
        check(late == 0, $sformatf("%0d output changes in the %0d cycles after done", late, hold));
        check(done === 1'b1 && strobe === 1'b0,
              $sformatf("done %b strobe %b at the end of the hold", done, strobe));
        check(off_edge_changes == 0,
              $sformatf("%0d output changes away from a clock edge", off_edge_changes));

        // Final code and residual
        if (expected >= 0)
            check(final_code === expected,
                  $sformatf("code %0d, expected %0d", final_code, expected));
        if (residual_limit > 0.0) begin
            residual = model.differential_output();
            check($abs(residual) <= residual_limit,
                  $sformatf("residual %.3f mV beyond %.3f mV at code %0d",
                            residual * 1.0e3, residual_limit * 1.0e3, final_code));
        end
    endtask

    // Reset, release and run one search to the end of the hold
    task automatic calibrate(input real offset, input int expected,
                             input real residual_limit, input int hold = HoldCycles);
        output_offset = offset;
        hold_reset(2);
        release_reset();
        wait_edges(DoneEdge + hold);
        check_search(expected, residual_limit, hold);
    endtask

    // ========================================================================
    // Cases
    // ========================================================================
    integer case_seed;

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * ($dist_uniform(case_seed, 0, 1000000) / 1.0e6);
    endfunction

    function automatic real normal(input real sigma);
        return sigma * $dist_normal(case_seed, 0, 1000000) / 1.0e6;
    endfunction

    function automatic void quiet_comparator();
        comparator_offset = 0.0;
        noise_rms         = 0.0;
        late_settle       = 0.0;
    endfunction

    function automatic real pick_step(input int index);
        case (index % 3)
            0:       return LowStep;
            1:       return NominalStep;
            default: return HighStep;
        endcase
    endfunction

    // Boundaries on a linear DAC
    task automatic run_boundaries();
        real fractions [2] = '{0.01, 0.25};

        quiet_comparator();
        for (int s = 0; s < 3; s++) begin
            set_linear_dac(pick_step(s));
            for (int k = 1; k < 64; k++) begin
                real boundary = (k - 32.5) * dac_step;
                foreach (fractions[f]) begin
                    case_name = $sformatf("boundary %0d/%0d step %.1f mV %+.2f step",
                                          k - 1, k, dac_step * 1.0e3, fractions[f]);
                    calibrate(boundary + fractions[f] * dac_step, k,
                              (k < 63) ? dac_step / 2.0 : 0.0);
                    case_name = $sformatf("boundary %0d/%0d step %.1f mV %+.2f step",
                                          k - 1, k, dac_step * 1.0e3, -fractions[f]);
                    calibrate(boundary - fractions[f] * dac_step, k - 1,
                              (k > 1) ? dac_step / 2.0 : 0.0);
                end
            end
        end
    endtask

    // Whole range and beyond both ends
    task automatic run_range();
        real beyond [4] = '{0.21, 0.3, 0.5, 1.0};

        quiet_comparator();
        for (int s = 0; s < 3; s++) begin
            set_linear_dac(pick_step(s));
            for (real offset = -34.0 * dac_step + 0.37e-3; offset < 34.0 * dac_step;
                 offset += 1.1e-3) begin
                int expected;
                if (near_boundary(offset))
                    continue;
                expected  = expected_code(offset);
                case_name = $sformatf("range step %.1f mV offset %.2f mV",
                                      dac_step * 1.0e3, offset * 1.0e3);
                calibrate(offset, expected,
                          (expected > 0 && expected < 63) ? dac_step / 2.0 : 0.0);
            end
            foreach (beyond[b]) begin
                case_name = $sformatf("above range step %.1f mV offset %.0f mV",
                                      dac_step * 1.0e3, beyond[b] * 1.0e3);
                calibrate(beyond[b], 63, 0.0);
                case_name = $sformatf("below range step %.1f mV offset %.0f mV",
                                      dac_step * 1.0e3, -beyond[b] * 1.0e3);
                calibrate(-beyond[b], 0, 0.0);
            end
        end
    endtask

    // Weight errors, one monotonic and one not
    task automatic run_weight_errors();
        real monotonic  [Bits] = '{0.04, -0.03, 0.02, -0.02, 0.01, -0.005};
        real overlapped [Bits] = '{-0.05, 0.03, 0.04, 0.02, -0.03, -0.06};

        quiet_comparator();
        for (int profile = 0; profile < 2; profile++) begin
            for (int k = 0; k < Bits; k++)
                dac_error[k] = profile ? overlapped[k] : monotonic[k];
            apply_dac(NominalStep);
            case_name = $sformatf("weight profile %0d", profile);
            check(reference_monotonic() == !profile,
                  $sformatf("weight profile %0d monotonic flag", profile));
            for (real offset = -170.0e-3 + 0.21e-3; offset < 170.0e-3; offset += 1.3e-3) begin
                case_name = $sformatf("weight profile %0d offset %.2f mV", profile, offset * 1.0e3);
                calibrate(offset, expected_code(offset), 0.0);
            end
        end
    endtask

    // Comparator offset and seeded noise
    task automatic run_noise();
        noise_rms   = NoiseRms;
        late_settle = 0.0;
        for (int run = 0; run < NoiseRuns; run++) begin
            real offset;
            set_linear_dac(pick_step(run));
            if (run < NearBoundary)
                offset = ($dist_uniform(case_seed, 1, 63) - 32.5) * dac_step + uniform(-0.5e-3, 0.5e-3);
            else
                offset = uniform(-FrontEndSpan, FrontEndSpan);
            if (run % 50 == 0)
                comparator_offset = WorstOffset;
            else if (run % 50 == 25)
                comparator_offset = -WorstOffset;
            else
                comparator_offset = normal(OffsetSigma);
            case_name = $sformatf("noise run %0d step %.1f mV offset %.2f mV comparator %.2f mV",
                                  run, dac_step * 1.0e3, offset * 1.0e3, comparator_offset * 1.0e3);
            calibrate(offset, -1,
                      dac_step / 2.0 + $abs(comparator_offset) + NoiseSigmas * NoiseRms);
        end
    endtask

    // Decision that flips while strobe is high
    task automatic run_late_settle();
        real settle [2] = '{10.0, 19.0};

        quiet_comparator();
        set_linear_dac(NominalStep);
        foreach (settle[s]) begin
            late_settle = settle[s];
            for (int k = 0; k < 64; k++) begin
                case_name = $sformatf("late settle %.0f ns code %0d", settle[s], k);
                calibrate((k - 32) * dac_step, k, (k > 0 && k < 63) ? dac_step / 2.0 : 0.0);
            end
            for (int k = 1; k < 64; k++) begin
                case_name = $sformatf("late settle %.0f ns boundary %0d/%0d", settle[s], k - 1, k);
                calibrate((k - 32.49) * dac_step, k, 0.0);
                calibrate((k - 32.51) * dac_step, k - 1, 0.0);
            end
        end
        late_settle = 0.0;
    endtask

    // Reset asserted partway and held, then a full search
    task automatic interrupted_search(input string name, input int edges, input realtime delay,
                                      input int held, input real first_offset,
                                      input real second_offset);
        case_name     = name;
        output_offset = first_offset;
        hold_reset(2);
        release_reset();
        repeat (edges) @(posedge clk);
        #(delay);
        rst_n = 1'b0;
        #1;
        check_reset_values("on assertion during the search");
        output_offset = second_offset;
        repeat (held) begin
            @(posedge clk);
            #1;
            check_reset_values("while held during the search");
        end
        release_reset();
        wait_edges(DoneEdge + HoldCycles);
        check_search(expected_code(second_offset), dac_step / 2.0, HoldCycles);
    endtask

    task automatic run_resets();
        quiet_comparator();
        set_linear_dac(NominalStep);
        interrupted_search("reset while waiting",          10,  7.0, 5,  13.0e-3,  13.0e-3);
        interrupted_search("reset under the first strobe", 26,  5.0, 4,  31.0e-3, -22.0e-3);
        interrupted_search("reset after bit 5 is sampled", 27,  1.0, 6, -37.0e-3,  36.0e-3);
        interrupted_search("reset in the bit 2 trial",     36, 12.0, 8,  18.0e-3, -3.0e-3);
        interrupted_search("reset under the last strobe",  41,  9.0, 3,  -8.0e-3,  24.0e-3);
        interrupted_search("reset just after done",        42,  3.0, 5,   2.0e-3, -39.0e-3);
        interrupted_search("reset long after done",        90, 10.0, 12, 40.0e-3,  0.6e-3);
    endtask

    // Long hold with the decision toggling after done
    logic forced_decision;

    task automatic run_long_hold();
        quiet_comparator();
        set_linear_dac(NominalStep);
        for (int run = 0; run < 2; run++) begin
            real offset;
            offset        = run ? -27.3e-3 : 33.1e-3;
            case_name     = $sformatf("long hold offset %.1f mV", offset * 1.0e3);
            output_offset = offset;
            hold_reset(2);
            release_reset();
            wait_edges(DoneEdge + 1);
            forced_decision = 1'b0;
            force decision = forced_decision;
            for (int cycle = 0; cycle < LongHold; cycle++) begin
                @(negedge clk);
                forced_decision = (cycle % 3) != 0;
            end
            release decision;
            #1;
            check_search(expected_code(offset), dac_step / 2.0, LongHold);
        end
    endtask

    // ========================================================================
    // Sequence
    // ========================================================================
    initial begin
        checks    = 0;
        failures  = 0;
        case_seed = CaseSeed;
        case_name = "start";
        rst_n     = 1'b0;
        quiet_comparator();
        output_offset = 0.0;
        set_linear_dac(NominalStep);

        run_boundaries();
        run_range();
        run_weight_errors();
        run_noise();
        run_late_settle();
        run_resets();
        run_long_hold();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
