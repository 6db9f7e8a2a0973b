// ---------------------------------------------------------------------------
// trim_search_tb.sv   Self-checking trim search testbench on the model
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module trim_search_tb;

    localparam int  SETTLE_CYCLES = 64;
    localparam int  SAMPLES       = 4;
    localparam int  CODE_CYCLES   = SETTLE_CYCLES + SAMPLES;
    localparam int  SEARCH_CYCLES = 16 * CODE_CYCLES;
    localparam int  DONE_SLACK    = 16;        // cycles
    localparam real HALF_PERIOD   = 15.625;    // ns, 32 MHz
    localparam real PHI_DEG       = 60.0;
    localparam int  FULL_SCALE    = 1023;      // metric at 100 % drain efficiency
    localparam int  MODEL_LAG     = 48;        // cycles
    localparam int  NOISE_LSB     = 3;
    localparam int  NOISE_SEED    = 7919;
    localparam int  NOISY_RUNS    = 3;
    localparam int  WATCHDOG      = 100000;    // cycles outside model calls
    localparam int  SHOWN         = 20;        // unknown-output lines printed

    // ======================================================================
    // Logic, model and clock
    // ======================================================================

    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic [9:0] metric = '0;
    logic [3:0] trim;
    logic       busy;
    logic       done;

    always #(HALF_PERIOD) clk = ~clk;

    trim_search #(
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .SAMPLES      (SAMPLES)
    ) dut (
        .clk   (clk),
        .rst_n (rst_n),
        .start (start),
        .metric(metric),
        .trim  (trim),
        .busy  (busy),
        .done  (done)
    );

    demphi_model model ();

    // ======================================================================
    // Checks and summary
    // ======================================================================

    int    failures = 0;
    string test     = "setup";

    task automatic begin_test(input string name);
        test = name;
        $display("test %s", name);
    endtask

    function automatic void check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            $display("FAIL %s: %s", test, what);
        end
    endfunction

    task automatic summary();
        $display("failures = %0d", failures);
        $finish;
    endtask

    // Model calls may take simulated time, so the watchdog counts only the
    // cycles spent outside them.
    int cycles   = 0;
    bit in_model = 1'b0;

    always @(posedge clk)
        if (!in_model) begin
            cycles++;
            if (cycles > WATCHDOG) begin
                failures++;
                $display("FAIL watchdog: more than %0d cycles, stopped in %s", WATCHDOG, test);
                summary();
            end
        end

    // Each output is tested on its own, because Icarus 13 reports
    // $isunknown of a concatenation of variables as unknown.
    function automatic bit unknown();
        return $isunknown(trim) || $isunknown(busy) || $isunknown(done);
    endfunction

    // Unknown outputs, from the first reset on
    bit watch    = 1'b0;
    int unknowns = 0;

    always @(negedge clk or trim or busy or done)
        if (watch && unknown()) begin
            failures++;
            unknowns++;
            if (unknowns <= SHOWN)
                $display("FAIL %s: unknown output at %0.3f ns, trim %b busy %b done %b",
                         test, $realtime, trim, busy, done);
        end

    // ======================================================================
    // Metric
    // ======================================================================

    // The metric shows the code that TRIM held lag cycles ago, and is
    // updated on the falling edge, so the new code's value reaches the logic
    // half a cycle after lag cycles.
    int         values [16];
    int         lag          = MODEL_LAG;
    int         noise        = 0;
    int         seed         = NOISE_SEED;
    logic [3:0] seen_code    = 4'd8;
    logic [3:0] shown_code   = 4'd8;
    int         since_change = 0;

    initial for (int code = 0; code < 16; code++) values[code] = 0;

    function automatic int offset();
        seed = seed * 1103515245 + 12345;
        return ((seed >> 16) & 32'h7fff) % (2 * noise + 1) - noise;
    endfunction

    always @(negedge clk) begin
        int level;
        if (trim !== seen_code) begin
            seen_code    = trim;
            since_change = 0;
        end else if (since_change < lag) begin
            since_change++;
        end
        if (since_change >= lag) shown_code = seen_code;

        level = values[shown_code];
        if (noise > 0) level += offset();
        if (level < 0)          level = 0;
        if (level > FULL_SCALE) level = FULL_SCALE;
        metric <= 10'(level);
    end

    function automatic int best_code();
        int best = 0;
        for (int code = 1; code < 16; code++)
            if (values[code] > values[best]) best = code;
        return best;
    endfunction

    // ======================================================================
    // Search bookkeeping
    // ======================================================================

    int elapsed;            // cycles since the start edge
    int held [16];          // cycles each code drove TRIM while busy
    int last_code;
    int order_errors;
    int busy_rises;
    bit was_busy = 1'b0;

    task automatic cycle();
        @(negedge clk);
        elapsed++;
        if (busy === 1'b1 && !$isunknown(trim)) begin
            if (int'(trim) != last_code) begin
                if (int'(trim) != last_code + 1) order_errors++;
                last_code = trim;
            end
            held[trim]++;
        end
        if (busy === 1'b1 && !was_busy) busy_rises++;
        was_busy = busy === 1'b1;
    endtask

    task automatic cycles_of(input int count);
        repeat (count) cycle();
    endtask

    task automatic clear();
        elapsed      = -1;
        last_code    = -1;
        order_errors = 0;
        busy_rises   = 0;
        for (int code = 0; code < 16; code++) held[code] = 0;
    endtask

    // Called on a falling edge, returns on the falling edge after the start edge
    task automatic request(input bit hold = 1'b0);
        for (int code = 0; code < 16; code++)
            check(values[code] >= 0 && values[code] <= FULL_SCALE,
                  $sformatf("bench table: code %0d metric %0d out of range", code, values[code]));
        start = 1'b1;
        clear();
        cycle();
        start = hold;
        check(busy === 1'b1 && done === 1'b0 && trim === 4'd0,
              $sformatf("start edge gave trim %0d busy %b done %b, not a search at code 0",
                        trim, busy, done));
    endtask

    task automatic wait_done();
        int drops = 0;
        while (done !== 1'b1 && elapsed < SEARCH_CYCLES + DONE_SLACK) begin
            if (busy !== 1'b1) drops++;
            cycle();
        end
        check(done === 1'b1,
              $sformatf("done did not rise within %0d cycles of the start edge",
                        SEARCH_CYCLES + DONE_SLACK));
        check(drops == 0, $sformatf("busy low for %0d cycles before done", drops));
        check(busy === 1'b0, "busy still high with done");
        check(order_errors == 0, "TRIM did not step through the codes from 0 in order");
        for (int code = 0; code < 16; code++)
            check(held[code] >= CODE_CYCLES,
                  $sformatf("code %0d held %0d cycles, fewer than %0d", code, held[code], CODE_CYCLES));
    endtask

    task automatic search();
        request();
        wait_done();
    endtask

    task automatic expect_code(input int expected);
        check(trim === 4'(expected), $sformatf("trim %0d, expected %0d", trim, expected));
    endtask

    // ======================================================================
    // Reset
    // ======================================================================

    task automatic reset_values(input string when);
        check(!unknown(),
              $sformatf("unknown output %s: trim %b busy %b done %b", when, trim, busy, done));
        check(trim === 4'd8 && busy === 1'b0 && done === 1'b0,
              $sformatf("%s: trim %0d busy %b done %b, not 8, 0, 0", when, trim, busy, done));
    endtask

    // Asserted and released a quarter period after a falling edge, away
    // from the rising edges.
    task automatic reset(input int length, input bit toggle_start);
        @(negedge clk);
        #(HALF_PERIOD / 2) rst_n = 1'b0;
        #1;
        watch = 1'b1;
        reset_values("on reset");
        for (int count = 0; count < length; count++) begin
            if (toggle_start) start = count % 2 == 0;
            cycle();
            reset_values("during reset");
        end
        start = 1'b0;
        cycle();
        #(HALF_PERIOD / 2) rst_n = 1'b1;
        for (int count = 0; count < 8; count++) begin
            cycle();
            reset_values("after reset");
        end
    endtask

    // ======================================================================
    // Model corners
    // ======================================================================

    function automatic logic [9:0] quantise(input real efficiency, input int code);
        if (!(efficiency >= 0.0 && efficiency <= 1.0)) begin
            check(0, $sformatf("code %0d: drain efficiency %f outside 0 to 1", code, efficiency));
            return efficiency > 1.0 ? 10'(FULL_SCALE) : 10'd0;
        end
        return 10'($rtoi(FULL_SCALE * efficiency + 0.5));
    endfunction

    task automatic corner(input string name, input string directory);
        string  path;
        integer file;
        real    pout;
        real    pdc;
        string  row;

        begin_test({"model ", name});
        path = {directory, "/", name, ".txt"};
        file = $fopen(path, "r");
        if (file == 0) begin
            check(0, {"cannot read parameter file ", path});
        end else begin
            $fclose(file);
            in_model = 1'b1;
            model.load(path);
            row = "";
            for (int code = 0; code < 16; code++) begin
                model.steady(PHI_DEG, code, pout, pdc);
                if (pdc > 0.0) begin
                    values[code] = quantise(pout / pdc, code);
                end else begin
                    check(0, $sformatf("code %0d: drain supply power %g W", code, pdc));
                    values[code] = 0;
                end
                row = {row, $sformatf(" %0d", values[code])};
            end
            in_model = 1'b0;
            $display("%s: metric at %0.0f degrees, codes 0 to 15:%s, best code %0d",
                     name, PHI_DEG, row, best_code());

            @(negedge clk);
            lag   = MODEL_LAG;
            noise = 0;
            search();
            expect_code(best_code());
        end
    endtask

    // ======================================================================
    // Sequence
    // ======================================================================

    string      directory;
    string      corners [4];
    int         changes;
    logic [3:0] trim_done;

    initial begin
        if (!$value$plusargs("param_dir=%s", directory)) directory = "model/params";
        corners[0] = "tt";
        corners[1] = "ss_cold";
        corners[2] = "ss_hot";
        corners[3] = "ff_hot";

        // reset with start toggling
        begin_test("reset");
        reset(6, 1'b1);

        // model corners
        foreach (corners[index]) corner(corners[index], directory);

        // best code at the ends
        begin_test("best code 0");
        for (int code = 0; code < 16; code++) values[code] = 1000 - 40 * code;
        search();
        expect_code(0);

        begin_test("best code 15");
        for (int code = 0; code < 16; code++) values[code] = 100 + 60 * code;
        search();
        expect_code(15);

        // ties keep the lowest code
        begin_test("tie of two");
        for (int code = 0; code < 16; code++) values[code] = 400 + 10 * code;
        values[4] = 900;
        values[9] = 900;
        search();
        expect_code(4);

        begin_test("tie of three");
        for (int code = 0; code < 16; code++) values[code] = 300;
        values[2]  = 850;
        values[7]  = 850;
        values[8]  = 849;
        values[13] = 850;
        search();
        expect_code(2);

        begin_test("tie of codes 0 and 15");
        for (int code = 0; code < 16; code++) values[code] = 300 + 2 * (2 * code - 15) ** 2;
        search();
        expect_code(0);

        begin_test("tie of codes 14 and 15");
        for (int code = 0; code < 16; code++) values[code] = 200 + 40 * code;
        values[14] = 900;
        values[15] = 900;
        search();
        expect_code(14);

        begin_test("flat");
        for (int code = 0; code < 16; code++) values[code] = 512;
        search();
        expect_code(0);

        begin_test("flat at full scale");
        for (int code = 0; code < 16; code++) values[code] = FULL_SCALE;
        search();
        expect_code(0);

        begin_test("flat at zero");
        for (int code = 0; code < 16; code++) values[code] = 0;
        search();
        expect_code(0);

        // The metric holds the previous code for the whole settling time
        // here, so a single early reading of code 6 adds code 5's 800 to it
        // and moves the pick from 5 to 6.
        begin_test("settling bound");
        lag = SETTLE_CYCLES;
        for (int code = 0; code < 16; code++) values[code] = 100;
        values[5] = 800;
        values[6] = 700;
        search();
        expect_code(5);
        lag = MODEL_LAG;

        // A pick passes when its noiseless metric is within twice the noise
        // of the best, since four readings of each code are averaged.
        begin_test("noisy");
        for (int code = 0; code < 16; code++) values[code] = 600 - 4 * (code - 11) ** 2;
        noise = NOISE_LSB;
        for (int run = 0; run < NOISY_RUNS; run++) begin
            search();
            check(!$isunknown(trim) && values[trim] + 2 * NOISE_LSB >= values[best_code()],
                  $sformatf("run %0d: trim %0d with metric %0d, best %0d with %0d, noise %0d LSB",
                            run, trim, values[trim], best_code(), values[best_code()], NOISE_LSB));
        end
        noise = 0;

        // A second start edge restarts at code 0, once during the first
        // code's settling and once at code 7 after the metric has changed.
        begin_test("restart");
        for (int code = 0; code < 16; code++) values[code] = 200;
        values[3] = 900;
        request();
        cycles_of(3);
        request();
        while (trim !== 4'd7 && elapsed < 8 * CODE_CYCLES) cycle();
        check(busy === 1'b1 && trim === 4'd7 && elapsed >= 7 * CODE_CYCLES,
              $sformatf("code 7 at %0d cycles after the second start edge, expected at least %0d",
                        elapsed, 7 * CODE_CYCLES));
        cycles_of(20);
        values[1] = 700;
        values[3] = 300;
        search();
        expect_code(1);

        // start held high gives one search only
        begin_test("start held high");
        for (int code = 0; code < 16; code++) values[code] = 500 - 5 * (code - 6) ** 2;
        request(1'b1);
        wait_done();
        expect_code(6);
        busy_rises = 0;
        trim_done  = trim;
        changes    = 0;
        for (int count = 0; count < 2 * SEARCH_CYCLES; count++) begin
            cycle();
            if (trim !== trim_done || done !== 1'b1 || busy !== 1'b0) changes++;
        end
        start = 1'b0;
        cycles_of(4);
        check(busy_rises == 0, $sformatf("%0d further searches with start held high", busy_rises));
        check(changes == 0, $sformatf("outputs changed in %0d cycles after done", changes));
        expect_code(6);

        // done and trim hold while the metric moves
        begin_test("after done");
        for (int code = 0; code < 16; code++) values[code] = 300 + 30 * code;
        search();
        expect_code(15);
        for (int code = 0; code < 16; code++) values[code] = 900 - 50 * code;
        noise      = NOISE_LSB;
        busy_rises = 0;
        changes    = 0;
        for (int count = 0; count < 2 * SEARCH_CYCLES; count++) begin
            cycle();
            if (trim !== 4'd15 || done !== 1'b1 || busy !== 1'b0) changes++;
        end
        noise = 0;
        check(busy_rises == 0, "a search began without a start edge");
        check(changes == 0, $sformatf("outputs changed in %0d cycles after done", changes));

        // reset in a search and after done
        begin_test("reset in a search");
        request();
        cycles_of(500);
        reset(3, 1'b0);

        begin_test("reset after done");
        for (int code = 0; code < 16; code++) values[code] = 100 + 50 * code;
        search();
        expect_code(15);
        reset(3, 1'b0);

        begin_test("search after reset");
        for (int code = 0; code < 16; code++) values[code] = 700 - 6 * (code - 10) ** 2;
        search();
        expect_code(10);

        test = "end";
        summary();
    end

endmodule
