`timescale 1s / 1ps

module measure;

    localparam real PI = 3.141592653589793;
    localparam int  STEPS = 256;
    localparam int  PERIODS = 4;
    localparam real SMALL_OUTPUT = 0.01;
    localparam real AIM_TOLERANCE = 1e-4;

    logic clock = 0, reset = 0;
    real  vin = 0.0, vout;
    real  harmonic[1:9];

    ulura_channel dut (.clock(clock), .reset(reset), .vin(vin), .vout(vout));

    function automatic bit finite(input real value);
        return value == value && value - value == 0.0;
    endfunction

    function automatic real db(input real ratio);
        return 20.0 * $log10(ratio);
    endfunction

    // the tone starts at its crest, where the high-pass state of the steady tone passes
    // zero, so settling for eight high-pass time constants can stop at 50 periods
    task automatic tone(input real frequency, input real amplitude);
        real step = 1.0 / (frequency * STEPS), phase, real_part[1:9], imaginary_part[1:9];
        int settle;

        settle = $ceil(8.0 * dut.rf * dut.cf * frequency);
        if (settle < PERIODS) settle = PERIODS;
        if (settle > 50) settle = 50;
        for (int k = 1; k <= 9; k++) begin
            real_part[k] = 0.0;
            imaginary_part[k] = 0.0;
        end

        vin = 0.0;
        reset = 1;
        clock = 1;
        #(step / 2.0) clock = 0;
        reset = 0;

        for (int n = 0; n < (settle + PERIODS) * STEPS; n++) begin
            #(step / 2.0);
            vin = amplitude * $cos(2.0 * PI * n / STEPS);
            clock = 1;
            #(step / 2.0) clock = 0;
            if (!finite(vout)) $fatal(1, "measure: output not finite at step %0d of the %g Hz tone", n, frequency);
            if (n >= settle * STEPS)
                for (int k = 1; k <= 9; k++) begin
                    phase = 2.0 * PI * k * (n % STEPS) / STEPS;
                    real_part[k] += vout * $cos(phase);
                    imaginary_part[k] += vout * $sin(phase);
                end
        end
        for (int k = 1; k <= 9; k++)
            harmonic[k] = 2.0 * $sqrt(real_part[k] ** 2 + imaginary_part[k] ** 2) / (PERIODS * STEPS);
    endtask

    initial begin
        real frequency, target, gain, amplitude, previous_amplitude, previous_fundamental, next, distortion;
        real figures[5];
        int iteration;
        bit aimed;

        wait (dut.ready);
        frequency = $sqrt(dut.f_high_pass * dut.f_low_pass);
        void'($value$plusargs("frequency=%f", frequency));
        target = 1.0;
        void'($value$plusargs("amplitude_vpp=%f", target));
        target = target / 2.0;
        if (!(frequency > 0.0) || !(target > 0.0))
            $fatal(1, "measure: +frequency and +amplitude_vpp must be positive");

        // small tone, so the transfer table stays at its gain near zero
        tone(frequency, SMALL_OUTPUT / dut.gain_formula);
        gain = harmonic[1] / (SMALL_OUTPUT / dut.gain_formula);

        // secant steps on the output fundamental, each held within a factor of 4
        amplitude = target / gain;
        aimed = 0;
        for (iteration = 0; iteration < 20 && !aimed; iteration++) begin
            tone(frequency, amplitude);
            aimed = harmonic[1] > target * (1.0 - AIM_TOLERANCE) && harmonic[1] < target * (1.0 + AIM_TOLERANCE);
            if (!aimed) begin
                next = iteration == 0 ? amplitude * target / harmonic[1]
                     : amplitude + (target - harmonic[1]) * (amplitude - previous_amplitude) / (harmonic[1] - previous_fundamental);
                if (!(next > amplitude / 4.0)) next = amplitude / 4.0;
                if (!(next < amplitude * 4.0)) next = amplitude * 4.0;
                previous_amplitude = amplitude;
                previous_fundamental = harmonic[1];
                amplitude = next;
            end
        end
        if (!aimed)
            $fatal(1, "measure: the output fundamental reaches %g V peak, not the %g V aimed at", harmonic[1], target);
        distortion = 0.0;
        for (int k = 2; k <= 9; k++) distortion += harmonic[k] ** 2;

        figures[0] = db(gain);
        figures[1] = db(dut.gain_formula);
        figures[2] = dut.f_high_pass;
        figures[3] = dut.f_low_pass;
        figures[4] = db($sqrt(distortion) / harmonic[1]);
        foreach (figures[k])
            if (!finite(figures[k])) $fatal(1, "measure: figure %0d is not finite", k);
        $display("gain_db %.9g", figures[0]);
        $display("formula_gain_db %.9g", figures[1]);
        $display("f_hp_hz %.9g", figures[2]);
        $display("f_lp_hz %.9g", figures[3]);
        $display("thd_db %.9g", figures[4]);
        $finish(0);
    end

endmodule
