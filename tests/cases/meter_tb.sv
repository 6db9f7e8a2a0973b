// ---------------------------------------------------------------------------
// meter_tb.sv   Model power meter on a known waveform
// ---------------------------------------------------------------------------
// +amplitude, +phase (degrees), +dc and +feed set the load voltage and the
// feed current; +periods sets how many whole periods are fed in, and
// +extra adds samples past them.

module meter_tb;

    demphi_model model();

    initial begin
        real    amplitude, phase, dc, feed, pout, pdc;
        integer periods, extra, n;

        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 1.0;
        if (!$value$plusargs("phase=%f", phase))         phase = 0.0;
        if (!$value$plusargs("dc=%f", dc))               dc = 0.0;
        if (!$value$plusargs("feed=%f", feed))           feed = 0.01;
        if (!$value$plusargs("periods=%d", periods))     periods = 3;
        if (!$value$plusargs("extra=%d", extra))         extra = 0;
        model.rload = 50.0;
        model.vddpa = 2.0;

        model.meter_clear();
        for (n = 0; n < periods * model.STEPS + extra; n++)
            model.meter_add(dc + amplitude * $cos(2 * model.PI * n / model.STEPS + phase * model.PI / 180)
                            + 0.3 * amplitude * $cos(6 * model.PI * n / model.STEPS),
                            feed * (1 + 0.5 * $sin(2 * model.PI * n / model.STEPS)), n % model.STEPS);
        model.meter_read(pout, pdc);
        $display("meter %0.12e %0.12e", pout, pdc);
        $finish;
    end

endmodule
