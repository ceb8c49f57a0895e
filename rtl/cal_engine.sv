// Power-up SAR search of the pixel's threshold code.
`timescale 1ns/1ps

module cal_engine (
    input  logic       clk,
    input  logic       enable,
    input  logic       det,
    output logic [4:0] code,
    output logic       cal,
    output logic       ready
);

    typedef enum logic [1:0] {
        SETTLE,
        SEARCH,
        FINISH,
        DONE
    } state_t;

    logic [1:0] enable_sync;
    logic       reset_n;
    logic       det_meta;
    logic       det_sync;
    logic [1:0] phase;
    logic [2:0] bit_index;
    state_t     state;

    // RESET SYNCHRONISER
    always_ff @(posedge clk or negedge enable) begin
        if (!enable)
            enable_sync <= 2'b00;
        else
            enable_sync <= {enable_sync[0], 1'b1};
    end

    assign reset_n = enable_sync[1];

    // DET SYNCHRONISER
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            det_meta <= 1'b0;
            det_sync <= 1'b0;
        end else begin
            det_meta <= det;
            det_sync <= det_meta;
        end
    end

    // SEQUENCE AND SEARCH
    // After a trial code set at edge k, det_meta samples det at k+1, k+2 and
    // k+3. The decision at k+4 takes the last two, det_sync from k+2 and
    // det_meta from k+3, because det can take over 100 ns to settle after a
    // trial code that stops the pixel tripping. A bit is cleared only when
    // both are high, so one avalanche 100 ns or shorter cannot clear it.
    // det_meta has a whole period to resolve before the decision uses it.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state     <= SETTLE;
            phase     <= 2'd0;
            bit_index <= 3'd4;
            code      <= 5'b10000;
            cal       <= 1'b1;
            ready     <= 1'b0;
        end else begin
            case (state)
                SETTLE: begin
                    phase <= phase + 2'd1;
                    if (phase == 2'd3)
                        state <= SEARCH;
                end

                SEARCH: begin
                    phase <= phase + 2'd1;
                    if (phase == 2'd3) begin
                        if (det_sync && det_meta)
                            code[bit_index] <= 1'b0;
                        if (bit_index == 3'd0) begin
                            cal   <= 1'b0;
                            state <= FINISH;
                        end else begin
                            code[bit_index - 3'd1] <= 1'b1;
                            bit_index <= bit_index - 3'd1;
                        end
                    end
                end

                FINISH: begin
                    ready <= 1'b1;
                    state <= DONE;
                end

                default: ;
            endcase
        end
    end

endmodule
