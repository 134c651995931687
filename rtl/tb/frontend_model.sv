// ============================================================================
// frontend_model.sv  Behavioural front end, offset DAC and comparator
// ============================================================================

`timescale 1ns / 1ps

module frontend_model #(
    parameter real    Step          = 5.0e-3,
    parameter real    HalfUnit      = 2.5e-3,
    parameter real    EvaluateDelay = 2.0,
    parameter integer NoiseSeed     = 1
) (
    input  logic [5:0] code,
    input  logic       strobe,
    input  logic       done,
    input  real        output_offset,
    input  real        comparator_offset,
    input  real        noise_rms,
    input  real        late_settle,
    output logic       decision
);

    localparam logic [5:0] MidCode = 6'd32;

    // ------------------------------------------------------------------------
    // Settings, rewritten by the bench between runs
    // ------------------------------------------------------------------------
    real    step;
    real    half_unit;
    real    weight_error [6];
    integer noise_seed;

    initial begin
        step       = Step;
        half_unit  = HalfUnit;
        noise_seed = NoiseSeed;
        foreach (weight_error[k])
            weight_error[k] = 0.0;
    end

    // ------------------------------------------------------------------------
    // Differential output
    // ------------------------------------------------------------------------
    function automatic real dac_level(input logic [5:0] value);
        dac_level = 0.0;
        for (int k = 0; k < 6; k++)
            if (value[k] === 1'b1)
                dac_level += step * (2.0 ** k) * (1.0 + weight_error[k]);
    endfunction

    // A set bit pulls OUTP - OUTN down. The half unit pushes it up during the
    // search and is taken away once done rises, which moves the residual down
    // by half a step.
    function automatic real differential_output();
        differential_output = output_offset - (dac_level(code) - dac_level(MidCode));
        if (done !== 1'b1)
            differential_output += half_unit;
    endfunction

    // ------------------------------------------------------------------------
    // Comparator
    // ------------------------------------------------------------------------
    // The pair resolves a short time after strobe rises, and the NOR latch
    // then holds the result through the reset phase until the next strobe.
    // The SAR samples on the clock edge that also drops strobe, so a model
    // that only updated on the falling strobe would hand it the previous
    // bit's result.
    real  input_noise;
    logic result;

    always @(posedge strobe) begin
        #(EvaluateDelay);
        if (strobe === 1'b1) begin
            input_noise = noise_rms * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
            result      = differential_output() + comparator_offset + input_noise > 0.0;

            // With late_settle set, the latch shows the wrong verdict first
            if (late_settle > EvaluateDelay) begin
                decision = !result;
                #(late_settle - EvaluateDelay);
                decision = result;
            end else begin
                decision = result;
            end
        end
    end

endmodule
