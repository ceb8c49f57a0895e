// Calibration engine against the model's answers on a behavioural pixel.
`timescale 1ns/1ps

module cal_engine_tb;

    localparam real PERIOD       = 100.0;   // 10 MHz bench clock
    localparam real ENABLE_DELAY = 30.0;    // enable rises this long after a rising edge
    localparam int  WATCH_EDGES  = 40;      // rising edges watched after enable rises; ready
                                            // rises at edge 32
    localparam int  MAX_PHOTONS  = 256;
    localparam int  MAX_CHANGES  = 8;

    logic       clk = 1'b0;
    logic       enable = 1'b0;
    logic       det;
    logic [4:0] code;
    logic       cal;
    logic       ready;

    real    lag = 150.0;                    // ns from a code change to det
    real    photon_width = 140.0;           // ns, one avalanche holds det up to about 135 ns
                                            // at 1.2 V excess (calkept, tt 1.62 V 125 C)
    int     threshold [0:31];               // uV
    int     anode;                          // uV
    logic   curve_det;
    int     photons_on = 0;
    event   curve_loaded;
    bit     checking = 1'b0;
    int     unknown_edges = 0;              // over the whole run
    int     case_unknowns = 0;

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

    // PIXEL
    always @(code or curve_loaded)
        curve_det <= #(lag) ($isunknown(code) ? 1'bx : anode > threshold[code]);

    assign det = curve_det | (photons_on > 0);

    // UNKNOWN OUTPUTS
    always @(clk) begin
        #0.001;
        if (checking && outputs_unknown()) begin
            unknown_edges++;
            case_unknowns++;
        end
    end

    // CASES
    int          file;
    int          case_count;
    int          failures = 0;
    int          index;
    int          expected_code;
    int          photon_count;
    int          change_count;
    int          cal_edge_expected;
    int          ready_edge_expected;
    int          photon_time [0:MAX_PHOTONS-1];     // ps after enable rises
    int          change_edge_expected [0:MAX_CHANGES-1];
    int          change_code_expected [0:MAX_CHANGES-1];
    int          change_edge [0:MAX_CHANGES-1];
    logic [4:0]  change_code [0:MAX_CHANGES-1];
    int          changes_seen;
    int          cal_edge;
    int          ready_edge;
    int          cal_toggles;
    int          ready_toggles;
    realtime     rise;
    string       cases_path;
    int          plusarg;
    string       reasons;
    bit          case_failed;

    function automatic int read_int(input string what);
        int value;
        if ($fscanf(file, "%d", value) != 1)
            $fatal(1, "case file: cannot read %s of case %0d", what, index);
        return value;
    endfunction

    // The conditional operator can return an empty string in Icarus 13, so this uses if.
    function automatic void add_reason(input string reason);
        if (case_failed)
            reasons = {reasons, "; ", reason};
        else
            reasons = reason;
        case_failed = 1'b1;
    endfunction

    task automatic read_case();
        index = read_int("the index");
        expected_code = read_int("the expected code");
        anode = read_int("the anode level");
        photon_count = read_int("the photon count");
        change_count = read_int("the change count");
        cal_edge_expected = read_int("the cal edge");
        ready_edge_expected = read_int("the ready edge");
        if (photon_count < 0 || photon_count > MAX_PHOTONS || change_count < 0 || change_count > MAX_CHANGES)
            $fatal(1, "case file: counts of case %0d out of range", index);
        for (int n = 0; n < 32; n++)
            threshold[n] = read_int("a threshold");
        for (int k = 0; k < photon_count; k++)
            photon_time[k] = read_int("a photon time");
        for (int k = 0; k < change_count; k++) begin
            change_edge_expected[k] = read_int("a change edge");
            change_code_expected[k] = read_int("a change code");
        end
    endtask

    task automatic fire_photons();
        fork
            begin
                for (int k = 0; k < photon_count; k++) begin
                    #(rise + photon_time[k] / 1000.0 - $realtime);
                    photons_on++;
                end
            end
            begin
                for (int k = 0; k < photon_count; k++) begin
                    #(rise + photon_time[k] / 1000.0 + photon_width - $realtime);
                    photons_on--;
                end
            end
        join
    endtask

    task automatic watch();
        logic [4:0] last_code;
        logic       last_cal;
        logic       last_ready;
        last_code  = code;
        last_cal   = cal;
        last_ready = ready;
        for (int edge_count = 1; edge_count <= WATCH_EDGES; edge_count++) begin
            @(posedge clk);
            #0.001;
            if (code !== last_code) begin
                if (changes_seen < MAX_CHANGES) begin
                    change_edge[changes_seen] = edge_count;
                    change_code[changes_seen] = code;
                end
                changes_seen++;
            end
            if (cal !== last_cal) begin
                cal_toggles++;
                if (cal === 1'b0 && cal_edge == 0)
                    cal_edge = edge_count;
            end
            if (ready !== last_ready) begin
                ready_toggles++;
                if (ready === 1'b1 && ready_edge == 0)
                    ready_edge = edge_count;
            end
            last_code  = code;
            last_cal   = cal;
            last_ready = ready;
        end
    endtask

    task automatic check_case();
        int mismatch;
        if (ready_edge == 0)
            add_reason("ready never rose");
        if (cal_edge == 0)
            add_reason("cal never fell");
        if (code !== expected_code[4:0])
            add_reason($sformatf("final code %b, expected %b", code, expected_code[4:0]));
        mismatch = -1;
        for (int k = 0; k < change_count && k < changes_seen && mismatch < 0; k++)
            if (change_edge[k] != change_edge_expected[k] || change_code[k] !== change_code_expected[k][4:0])
                mismatch = k;
        if (mismatch >= 0)
            add_reason($sformatf("code went to %b at edge %0d, expected %b at edge %0d",
                                 change_code[mismatch], change_edge[mismatch],
                                 change_code_expected[mismatch][4:0], change_edge_expected[mismatch]));
        else if (changes_seen != change_count)
            add_reason($sformatf("%0d code changes, expected %0d", changes_seen, change_count));
        if (cal_edge != 0 && cal_edge != cal_edge_expected)
            add_reason($sformatf("cal fell at edge %0d, expected %0d", cal_edge, cal_edge_expected));
        if (ready_edge != 0 && ready_edge != ready_edge_expected)
            add_reason($sformatf("ready rose at edge %0d, expected %0d", ready_edge, ready_edge_expected));
        if (cal_toggles > 1 || ready_toggles > 1)
            add_reason($sformatf("cal toggled %0d times and ready %0d times", cal_toggles, ready_toggles));
        if (case_unknowns > 0)
            add_reason($sformatf("outputs unknown at %0d clock edges", case_unknowns));
    endtask

    initial begin
        if ($value$plusargs("lag_ns=%d", plusarg))
            lag = plusarg;
        if ($value$plusargs("photon_ns=%d", plusarg))
            photon_width = plusarg;
        if (!$value$plusargs("cases=%s", cases_path))
            $fatal(1, "no +cases= file given");
        file = $fopen(cases_path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", cases_path);
        index = -1;
        case_count = read_int("the case count");

        for (int number = 0; number < case_count; number++) begin
            reasons = "";
            case_failed = 1'b0;
            read_case();

            // Reset with enable dropped between clock edges
            @(posedge clk);
            #(PERIOD * 0.7);
            enable = 1'b0;
            ->curve_loaded;
            repeat (3) @(posedge clk);
            #0.001;
            checking = 1'b1;
            if (code !== 5'b10000 || cal !== 1'b1 || ready !== 1'b0)
                add_reason($sformatf("reset gave code %b, cal %b, ready %b", code, cal, ready));

            // Search
            changes_seen  = 0;
            cal_edge      = 0;
            ready_edge    = 0;
            cal_toggles   = 0;
            ready_toggles = 0;
            @(posedge clk);
            #(ENABLE_DELAY);
            enable = 1'b1;
            rise = $realtime;
            fork
                fire_photons();
                watch();
            join

            check_case();
            if (!case_failed)
                $display("PASS %0d", index);
            else begin
                failures++;
                $display("FAIL %0d %s", index, reasons);
            end
            case_unknowns = 0;
        end

        $fclose(file);
        $display("DONE %0d %0d %0d", case_count, failures, unknown_edges);
        $finish(0);
    end

endmodule
