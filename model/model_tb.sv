// Tone bench of the real-number model: one or two tones on the available source voltage, samples dumped for the model bench's figures.
`timescale 1ns / 1fs

module model_tb;

    real rfin, rfout, tline, idd;
    logic en, det_en, sel_in, sel_out;

    mekra_lna dut (
        .rfin(rfin), .en(en), .det_en(det_en), .sel_in(sel_in), .sel_out(sel_out),
        .rfout(rfout), .tline(tline), .idd(idd)
    );

    // SETTINGS (plusargs)
    real tone_v, f1, f2, step_s, start_s, stop_s;
    integer det, tap_in, tap_out, dump, k, count, first;
    string path;

    localparam real PI = 3.14159265358979;

    initial begin
        if (!$value$plusargs("tone_v=%g", tone_v)) tone_v = 0.0;
        if (!$value$plusargs("f1=%g", f1)) f1 = 2.45e9;
        if (!$value$plusargs("f2=%g", f2)) f2 = 0.0;
        if (!$value$plusargs("step=%g", step_s)) step_s = 1.0 / (32.0 * 2.45e9);
        if (!$value$plusargs("start=%g", start_s)) start_s = 0.0;
        if (!$value$plusargs("stop=%g", stop_s))
            $fatal(1, "model_tb: no +stop=SECONDS");
        if (!$value$plusargs("dump=%s", path))
            $fatal(1, "model_tb: no +dump=PATH");
        if (!$value$plusargs("det_en=%d", det)) det = 0;
        if (!$value$plusargs("sel_in=%d", tap_in)) tap_in = 0;
        if (!$value$plusargs("sel_out=%d", tap_out)) tap_out = 0;
        if (stop_s <= start_s || step_s <= 0.0)
            $fatal(1, "model_tb: need 0 < step and start < stop");

        dump = $fopen(path, "w");
        if (dump == 0)
            $fatal(1, "model_tb: can't write %s", path);
        $fwrite(dump, "time rfin rfout tline idd\n");

        // EN high from the start: the records begin after the model's enable settling.
        rfin = 0.0;
        en = 1'b1;
        det_en = det[0];
        sel_in = tap_in[0];
        sel_out = tap_out[0];

        // SAMPLES
        // The tone is computed from the sample's index, so the record's step is exact.
        count = $rtoi(stop_s / step_s);
        first = $rtoi($floor(start_s / step_s + 1e-6));
        for (k = 0; k <= count; k++) begin
            if (k > 0)
                #(step_s * 1e9);
            rfin = tone_v * $cos(2.0 * PI * f1 * k * step_s)
                 + ((f2 > 0.0) ? tone_v * $cos(2.0 * PI * f2 * k * step_s) : 0.0);
            if (k >= first)
                $fwrite(dump, "%.12e %.9e %.9e %.9e %.9e\n", k * step_s, rfin, rfout, tline, idd);
        end
        $fclose(dump);
        $finish;
    end

endmodule
