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
    logic       det_held;
    logic [2:0] phase;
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
    // A step lasts five cycles. After a trial code set at edge k, det_meta
    // samples det at k+1 to k+4. At k+4 det_held takes the samples from k+2
    // and k+3 (det_sync and det_meta), and the decision at k+5 adds the one
    // from k+4, so det 200, 300 and 400 ns after the code decides. det can
    // take over 100 ns to settle after a trial code that stops the pixel
    // tripping, and one avalanche can hold det high for over 100 ns at 1.2 V
    // excess, but not for 200 ns away from a tie. A bit is cleared only when
    // all three samples are high. det_meta has a whole period to resolve
    // before the decision uses it.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state     <= SETTLE;
            phase     <= 3'd0;
            bit_index <= 3'd4;
            code      <= 5'b10000;
            cal       <= 1'b1;
            ready     <= 1'b0;
            det_held  <= 1'b0;
        end else begin
            case (state)
                SETTLE: begin
                    phase <= phase + 3'd1;
                    if (phase == 3'd3) begin
                        phase <= 3'd0;
                        state <= SEARCH;
                    end
                end

                SEARCH: begin
                    phase <= phase + 3'd1;
                    if (phase == 3'd3)
                        det_held <= det_sync && det_meta;
                    if (phase == 3'd4) begin
                        phase <= 3'd0;
                        if (det_held && det_meta)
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
