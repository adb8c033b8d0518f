`timescale 1s / 1ps

module record;

    logic clock = 0, reset = 0;
    real  vin = 0.0, vout;

    ulura_channel dut (.clock(clock), .reset(reset), .vin(vin), .vout(vout));

    function automatic bit finite(input real value);
        return value == value && value - value == 0.0;
    endfunction

    // one number and nothing else, because the second conversion catches junk behind it
    function automatic real sample(input string line, input string path, input int number);
        string rest;
        real value;
        while (line.len() > 0 && line[line.len() - 1] <= 8'd32) line = line.substr(0, line.len() - 2);
        if ($sscanf(line, "%f%s", value, rest) != 1)
            $fatal(1, "record: %s line %0d: '%0s' is not one number", path, number, line);
        if (!finite(value))
            $fatal(1, "record: %s line %0d: value is not finite", path, number);
        return value;
    endfunction

    initial begin
        string input_path, output_path, line;
        real period;
        int source, sink, number;

        if (!$value$plusargs("input=%s", input_path)) $fatal(1, "record: no input file, give +input=PATH");
        if (!$value$plusargs("output=%s", output_path)) $fatal(1, "record: no output file, give +output=PATH");
        if (!$value$plusargs("period=%f", period)) $fatal(1, "record: no sample period, give +period=SECONDS");
        if (!finite(period) || !(period > 0.0)) $fatal(1, "record: +period must be positive");

        source = $fopen(input_path, "r");
        if (source == 0) $fatal(1, "record: cannot open input file '%s'", input_path);
        sink = $fopen(output_path, "w");
        if (sink == 0) $fatal(1, "record: cannot write output file '%s'", output_path);

        wait (dut.ready);
        $display("gain_formula %.9g", dut.gain_formula);
        $display("f_hp_hz %.9g", dut.f_high_pass);
        $display("f_lp_hz %.9g", dut.f_low_pass);

        // reset with the input at zero, so the first sample steps in from rest
        reset = 1;
        #(period / 2.0) clock = 1;
        #(period / 2.0) clock = 0;
        reset = 0;

        number = 0;
        while ($fgets(line, source)) begin
            number++;
            vin = sample(line, input_path, number);
            #(period / 2.0) clock = 1;
            #(period / 2.0) clock = 0;

            if (!finite(vout)) $fatal(1, "record: output not finite at sample %0d", number);
            $fwrite(sink, "%.9e\n", vout);
        end
        $fclose(source);
        $fclose(sink);
        if (number == 0) $fatal(1, "record: input file '%s' holds no samples", input_path);
        $display("samples %0d", number);
        $finish(0);
    end

endmodule
