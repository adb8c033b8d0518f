`timescale 1s / 1ps

module ulura_channel_tb;

    localparam real PI = 3.141592653589793;
    localparam int  STEPS = 256;
    localparam int  PERIODS = 4;
    localparam real SMALL_OUTPUT = 0.01;
    localparam real OVERDRIVE = 10.0;

    // backward euler at 256 steps a period leaves about 0.002 dB in midband
    localparam real GAIN_TOLERANCE_DB = 0.02;
    // the other pole is decades away, and backward euler adds about 0.06 dB at a corner
    localparam real CORNER_TOLERANCE_DB = 0.5;
    localparam real CLIP_MARGIN = 0.02;

    logic clock = 0, reset = 0;
    real  vin = 0.0, vout;
    real  fundamental, highest, lowest, last_highest, last_lowest;
    int   nonfinite = 0, failures = 0;

    ulura_channel dut (.clock(clock), .reset(reset), .vin(vin), .vout(vout));

    function automatic bit finite(input real value);
        return value == value && value - value == 0.0;
    endfunction

    function automatic real db(input real ratio);
        return 20.0 * $log10(ratio);
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // crest start and settling as in the measure top
    task automatic tone(input real frequency, input real amplitude);
        real step = 1.0 / (frequency * STEPS), real_part = 0.0, imaginary_part = 0.0;
        int settle, total;

        settle = $ceil(8.0 * dut.rf * dut.cf * frequency);
        if (settle < PERIODS) settle = PERIODS;
        if (settle > 50) settle = 50;
        total = (settle + PERIODS) * STEPS;
        highest = 0.0;
        lowest = 0.0;
        last_highest = 0.0;
        last_lowest = 0.0;

        vin = 0.0;
        reset = 1;
        clock = 1;
        #(step / 2.0) clock = 0;
        reset = 0;

        for (int n = 0; n < total; n++) begin
            #(step / 2.0);
            vin = amplitude * $cos(2.0 * PI * n / STEPS);
            clock = 1;
            #(step / 2.0) clock = 0;
            if (!finite(vout)) nonfinite++;
            if (vout > highest) highest = vout;
            if (vout < lowest) lowest = vout;
            if (n >= total - STEPS && vout > last_highest) last_highest = vout;
            if (n >= total - STEPS && vout < last_lowest) last_lowest = vout;
            if (n >= settle * STEPS) begin
                real_part += vout * $cos(2.0 * PI * (n % STEPS) / STEPS);
                imaginary_part += vout * $sin(2.0 * PI * (n % STEPS) / STEPS);
            end
        end
        fundamental = 2.0 * $sqrt(real_part ** 2 + imaginary_part ** 2) / (PERIODS * STEPS);
    endtask

    task automatic check(input bit pass, input string name, input string detail);
        if (pass) begin
            $display("PASS %0s: %0s", name, detail);
        end else begin
            $display("FAIL %0s: %0s", name, detail);
            failures++;
        end
    endtask

    initial begin
        real midband, amplitude, expected_db, midband_db, corner_db, top, bottom, limit_top, limit_bottom;

        wait (dut.ready);
        midband = $sqrt(dut.f_high_pass * dut.f_low_pass);
        amplitude = SMALL_OUTPUT / dut.gain_formula;
        expected_db = db(dut.gain_formula);

        tone(midband, amplitude);
        midband_db = db(fundamental / amplitude);
        check(magnitude(midband_db - expected_db) <= GAIN_TOLERANCE_DB, "midband gain",
              $sformatf("%.4f dB at %.4g Hz against %.4f dB from the capacitors, within %.2f dB",
                        midband_db, midband, expected_db, GAIN_TOLERANCE_DB));

        tone(dut.f_high_pass, amplitude);
        corner_db = db(fundamental / amplitude) - midband_db;
        check(magnitude(corner_db + 3.0103) <= CORNER_TOLERANCE_DB, "high-pass corner",
              $sformatf("%.3f dB from midband at %.4g Hz, within %.1f dB of -3 dB",
                        corner_db, dut.f_high_pass, CORNER_TOLERANCE_DB));

        tone(dut.f_low_pass, amplitude);
        corner_db = db(fundamental / amplitude) - midband_db;
        check(magnitude(corner_db + 3.0103) <= CORNER_TOLERANCE_DB, "low-pass corner",
              $sformatf("%.3f dB from midband at %.4g Hz, within %.1f dB of -3 dB",
                        corner_db, dut.f_low_pass, CORNER_TOLERANCE_DB));

        // a tone that would reach ten times the larger end of the table
        bottom = dut.table_vod[0];
        top = dut.table_vod[dut.table_vod.size() - 1];
        limit_bottom = bottom - CLIP_MARGIN * magnitude(bottom);
        limit_top = top + CLIP_MARGIN * magnitude(top);
        tone(midband, OVERDRIVE * (top > -bottom ? top : -bottom) / dut.gain_formula);
        check(lowest >= limit_bottom && highest <= limit_top
              && last_highest >= top * (1.0 - CLIP_MARGIN) && last_lowest <= bottom * (1.0 - CLIP_MARGIN),
              "clipping", $sformatf("output from %.4f V to %.4f V, last period %.4f V to %.4f V, table ends %.4f V and %.4f V",
                                    lowest, highest, last_lowest, last_highest, bottom, top));

        check(nonfinite == 0, "finite output", $sformatf("%0d samples not finite", nonfinite));

        if (failures > 0) $fatal(1, "ulura_channel_tb: %0d of 5 checks failed", failures);
        $finish(0);
    end

endmodule
