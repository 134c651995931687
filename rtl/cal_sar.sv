// ============================================================================
// cal_sar.sv  Offset calibration SAR of the receiver front end
// ============================================================================

`timescale 1ns / 1ps

module cal_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       decision,
    output logic [5:0] code,
    output logic       strobe,
    output logic       done
);

    // 24 cycles cover the bias and the CG gate line settling at slow_cold
    localparam logic [4:0] LastWaitCycle = 5'd23;
    localparam logic [5:0] MidScale      = 6'b100000;

    typedef enum logic [2:0] {
        WAIT,
        TRIAL,
        SETTLE,
        COMPARE,
        FINISHED
    } state_t;

    state_t     state;
    logic [4:0] wait_count;
    logic [2:0] bit_index;

    // State and outputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= WAIT;
            wait_count <= '0;
            bit_index  <= 3'd5;
            code       <= MidScale;
            strobe     <= 1'b0;
            done       <= 1'b0;
        end else begin
            case (state)
                WAIT: begin
                    wait_count <= wait_count + 5'd1;
                    if (wait_count == LastWaitCycle)
                        state <= TRIAL;
                end

                TRIAL:
                    state <= SETTLE;

                SETTLE: begin
                    state  <= COMPARE;
                    strobe <= 1'b1;
                end

                // The latch still holds this strobe's result at the edge that ends it.
                COMPARE: begin
                    strobe          <= 1'b0;
                    code[bit_index] <= decision;
                    if (bit_index == 3'd0) begin
                        state <= FINISHED;
                        done  <= 1'b1;
                    end else begin
                        bit_index           <= bit_index - 3'd1;
                        code[bit_index - 1] <= 1'b1;
                        state               <= TRIAL;
                    end
                end

                default:
                    state <= FINISHED;
            endcase
        end
    end

endmodule
