// Calibration engine through enable drops at chosen points of its search.
`timescale 1ns/1ps

module cal_engine_reset_tb;

    localparam real PERIOD      = 100.0;    // 10 MHz bench clock
    localparam int  START_LIMIT = 500;      // ns for the first clear to act
    localparam int  DONE_EDGES  = 64;       // rising edges allowed for the last search
    localparam int  FINAL_CODE  = 11;       // answer of the last search's pixel

    logic       clk = 1'b0;
    logic       enable = 1'b0;
    logic       det;
    logic       toggling = 1'b0;
    logic [4:0] code;
    logic       cal;
    logic       ready;

    int     lag_ns;
    real    lag = 150.0;                    // ns from a code change to det
    bit     following = 1'b0;               // det follows the pixel in the last search
    bit     counting = 1'b0;
    int     unknown_edges = 0;
    int     reset_errors = 0;               // of the current scenario
    bit     scenario_failed = 1'b0;
    int     scenarios = 0;
    int     failures = 0;
    int     seed = 7;
    string  reasons;

    cal_engine dut (
        .clk    (clk),
        .enable (enable),
        .det    (det),
        .code   (code),
        .cal    (cal),
        .ready  (ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Icarus 13 can read stale bits when $isunknown is given an expression such as a
    // concatenation (iverilog issue 1411), so each output is given to it as a variable.
    function automatic bit outputs_unknown();
        return $isunknown(code) || $isunknown(cal) || $isunknown(ready);
    endfunction

    // DET
    // Toggles at random times unrelated to the clock, so some of them land on sampling edges.
    initial forever begin
        #(13 + $urandom(seed) % 160);
        toggling = ~toggling;
    end

    logic pixel_det;
    always @(code)
        pixel_det <= #(lag) ($isunknown(code) ? 1'bx : code > FINAL_CODE);

    assign det = following ? pixel_det : toggling;

    // CHECKS
    always @(clk) begin
        #0.001;
        if (counting && outputs_unknown())
            unknown_edges++;
    end

    // Reset values while enable is low, at every clock edge and just after enable falls
    always @(clk or negedge enable) begin
        #0.001;
        if (counting && enable === 1'b0 && (code !== 5'b10000 || cal !== 1'b1 || ready !== 1'b0)) begin
            if (reset_errors == 0)
                fail($sformatf("reset gave code %b, cal %b, ready %b at %0t", code, cal, ready, $realtime));
            reset_errors++;
        end
    end

    // SCENARIOS
    function automatic void fail(input string reason);
        if (!scenario_failed)
            reasons = reason;
        scenario_failed = 1'b1;
    endfunction

    task automatic finish_scenario(input string name);
        scenarios++;
        if (!scenario_failed)
            $display("PASS %s", name);
        else begin
            failures++;
            $display("FAIL %s %s", name, reasons);
        end
        reset_errors = 0;
        scenario_failed = 1'b0;
        reasons = "";
    endtask

    // Raise enable between edges, wait for a rising edge after the rise, drop enable exactly at
    // it or some time after it, and hold it low.
    task automatic drop_at(input string name, input int rise_delay, input int edges, input real after,
                           input real low);
        @(posedge clk);
        #(rise_delay);
        enable = 1'b1;
        repeat (edges) @(posedge clk);
        #(after);
        enable = 1'b0;
        #(low);
        finish_scenario(name);
    endtask

    initial begin
        if ($value$plusargs("lag_ns=%d", lag_ns))
            lag = lag_ns;
        reasons = "";

        // First clear, with enable low from time 0
        for (int wait_ns = 0; wait_ns < START_LIMIT && outputs_unknown(); wait_ns++)
            #1;
        counting = 1'b1;
        if (outputs_unknown())
            fail($sformatf("outputs still unknown %0d ns after start", START_LIMIT));
        #(5 * PERIOD);
        finish_scenario("start");

        // Drops through the sequence. Counted after enable rises, edges 1 and 2 release the
        // reset, 3 to 6 settle, step s samples det at 7 + 5s to 10 + 5s and decides at 11 + 5s,
        // and ready rises at edge 32.
        drop_at("first_stage",     30, 1,  1.0,  3 * PERIOD);
        drop_at("second_stage",    30, 2,  20.0, 3 * PERIOD);
        drop_at("settle",          30, 4,  40.0, 2.5 * PERIOD);
        drop_at("first_sample",    30, 7,  0.0,  2.5 * PERIOD);
        drop_at("first_decision",  45, 11, 0.0,  2.5 * PERIOD);
        drop_at("second_sample",   70, 13, 0.0,  2.5 * PERIOD);
        drop_at("mid_search",      30, 18, 65.0, 2.5 * PERIOD);
        drop_at("held_samples",    30, 20, 0.0,  2.5 * PERIOD);
        drop_at("third_decision",  30, 21, 0.0,  0.5 * PERIOD);
        drop_at("glitch",          30, 24, 20.0, 20.0);
        drop_at("last_decision",   30, 31, 0.0,  2.5 * PERIOD);
        drop_at("after_ready",     30, 35, 50.0, 2.5 * PERIOD);

        // Raise exactly at a rising edge, drop exactly at a later one
        @(posedge clk);
        enable = 1'b1;
        repeat (16) @(posedge clk);
        enable = 1'b0;
        #(2.5 * PERIOD);
        finish_scenario("edge_raise");

        // Last search, with det from a pixel
        following = 1'b1;
        #(PERIOD * 0.3);
        enable = 1'b1;
        begin : last_search
            int edges;
            for (edges = 0; edges < DONE_EDGES && ready !== 1'b1; edges++)
                @(posedge clk);
            repeat (4) @(posedge clk);
            #0.001;
            if (ready !== 1'b1)
                fail($sformatf("ready never rose in %0d edges", DONE_EDGES));
            else if (cal !== 1'b0 || code !== FINAL_CODE[4:0])
                fail($sformatf("search ended with code %b and cal %b, expected %b and 0",
                               code, cal, FINAL_CODE[4:0]));
        end
        finish_scenario("last_search");

        $display("DONE %0d %0d %0d", scenarios, failures, unknown_edges);
        $finish(0);
    end

endmodule
