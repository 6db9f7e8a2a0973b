// ---------------------------------------------------------------------------
// run_model.sv   Command-line runs of the real-number model
// ---------------------------------------------------------------------------
// +params=FILE with +points=FILE (lines of phi and code) prints one line of
// phi, code, output and supply power for each point. +wake=FILE instead
// writes the output amplitude of each period after EN at +phi and +code.

module run_model;

    demphi_model model();

    initial begin
        string  params, points, trace_path;
        integer file, trace, code, periods;
        real    phi, pout, pdc, t_wake;

        if (!$value$plusargs("params=%s", params)) $fatal(1, "run_model: no +params");
        model.load(params);

        if ($value$plusargs("dump=%s", trace_path)) begin
            model.dump = $fopen(trace_path, "w");
            if (model.dump == 0) $fatal(1, "run_model: cannot write %s", trace_path);
        end

        if ($value$plusargs("points=%s", points)) begin
            file = $fopen(points, "r");
            if (file == 0) $fatal(1, "run_model: cannot open %s", points);
            while ($fscanf(file, "%f %d", phi, code) == 2) begin
                model.steady(phi, code, pout, pdc);
                $display("point %0.3f %0d %0.9e %0.9e", phi, code, pout, pdc);
            end
            $fclose(file);
        end

        if ($value$plusargs("wake=%s", trace_path)) begin
            if (!$value$plusargs("phi=%f", phi) || !$value$plusargs("code=%d", code))
                $fatal(1, "run_model: +wake needs +phi and +code");
            periods = int'(model.t_start * model.f0) + 120;
            trace = $fopen(trace_path, "w");
            if (trace == 0) $fatal(1, "run_model: cannot write %s", trace_path);
            model.wake(phi, code, periods, trace, t_wake);
            $fclose(trace);
            $display("wake %0.9e", t_wake);
        end
        $finish;
    end

endmodule
