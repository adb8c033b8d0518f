`timescale 1s / 1ps

module ulura_channel (
    input  logic clock,
    input  logic reset,
    input  real  vin,
    output real  vout
);

    localparam real PI = 3.141592653589793;
    localparam real NEWTON_TOLERANCE_V = 1e-9;

    real cin, cf, cp, rf, gm, cl, a0;
    real table_vod[$], table_gain[$], table_vid[$];
    real gain_formula, f_high_pass, f_low_pass;
    bit  ready = 0;

    string path, words[$];
    string names[7];
    real   values[7];
    int    given_on[7];

    // amplifier input and output, differential, with the output in the sign of the table
    real x = 0, vod = 0, vin_last = 0, time_last = 0;
    int  segment = 0;

    function automatic bit finite(input real value);
        return value == value && value - value == 0.0;
    endfunction

    function automatic bit is_digit(input byte character);
        return character >= "0" && character <= "9";
    endfunction

    // strict check, because $sscanf and atoreal both accept a number with junk behind it
    function automatic bit is_number(input string word);
        int i = 0, digits = 0;
        if (i < word.len() && (word[i] == "+" || word[i] == "-")) i++;
        while (i < word.len() && is_digit(word[i])) begin i++; digits++; end
        if (i < word.len() && word[i] == ".") i++;
        while (i < word.len() && is_digit(word[i])) begin i++; digits++; end
        if (digits == 0) return 0;
        if (i < word.len() && (word[i] == "e" || word[i] == "E")) begin
            i++;
            if (i < word.len() && (word[i] == "+" || word[i] == "-")) i++;
            digits = 0;
            while (i < word.len() && is_digit(word[i])) begin i++; digits++; end
            if (digits == 0) return 0;
        end
        return i == word.len();
    endfunction

    // ln(r) / (r - 1), with its limit for a flat segment
    function automatic real log_ratio(input real r);
        return (r < 1.0 + 1e-6 && r > 1.0 - 1e-6) ? 1.0 - (r - 1.0) / 2.0 : $ln(r) / (r - 1.0);
    endfunction

    function automatic real segment_slope(input int i);
        return (table_gain[i + 1] - table_gain[i]) / (table_vod[i + 1] - table_vod[i]);
    endfunction

    // split on white space and drop any comment. bytes are compared by code, because
    // icarus reads the escape "\r" as a plain r
    task automatic split(input string line);
        int start = -1, stop = line.len();
        words.delete();
        for (int i = 0; i < line.len(); i++)
            if (line[i] == "#" && stop == line.len()) stop = i;
        for (int i = 0; i <= stop; i++) begin
            if (i == stop || line[i] <= 8'd32) begin
                if (start >= 0) words.push_back(line.substr(start, i - 1));
                start = -1;
            end else if (start < 0) begin
                start = i;
            end
        end
    endtask

    task automatic read_params();
        int file, number = 0, key, expected;
        string line, wanted;
        real numbers[2];

        names[0] = "cin";
        names[1] = "cf";
        names[2] = "cp";
        names[3] = "rf";
        names[4] = "gm";
        names[5] = "cl";
        names[6] = "a0";
        if (!$value$plusargs("params=%s", path)) $fatal(1, "ulura_channel: no parameter file, give +params=PATH");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "ulura_channel: cannot open parameter file '%s'", path);

        while ($fgets(line, file)) begin
            number++;
            split(line);
            if (words.size() > 0) begin
                key = -1;
                foreach (names[k]) if (words[0] == names[k]) key = k;
                if (key < 0 && words[0] != "transfer")
                    $fatal(1, "ulura_channel: %s line %0d: unknown key '%s'", path, number, words[0]);
                expected = key < 0 ? 2 : 1;
                wanted = key < 0 ? "two numbers" : "one number";
                if (words.size() != expected + 1)
                    $fatal(1, "ulura_channel: %s line %0d: '%s' needs %0s, found %0d",
                           path, number, words[0], wanted, words.size() - 1);
                for (int i = 0; i < expected; i++) begin
                    if (!is_number(words[i + 1]))
                        $fatal(1, "ulura_channel: %s line %0d: '%s' is not a number", path, number, words[i + 1]);
                    numbers[i] = words[i + 1].atoreal();
                    if (!finite(numbers[i]))
                        $fatal(1, "ulura_channel: %s line %0d: '%s' is not finite", path, number, words[i + 1]);
                end

                if (key >= 0) begin
                    if (given_on[key] > 0)
                        $fatal(1, "ulura_channel: %s line %0d: '%s' repeated, first given on line %0d",
                               path, number, names[key], given_on[key]);
                    given_on[key] = number;
                    values[key] = numbers[0];
                    if (names[key] == "cp" && numbers[0] < 0.0)
                        $fatal(1, "ulura_channel: %s line %0d: 'cp' must not be negative", path, number);
                    if (names[key] != "cp" && numbers[0] <= 0.0)
                        $fatal(1, "ulura_channel: %s line %0d: '%s' must be positive", path, number, names[key]);
                end else begin
                    if (table_vod.size() > 0 && numbers[0] <= table_vod[table_vod.size() - 1])
                        $fatal(1, "ulura_channel: %s line %0d: transfer table not increasing in vod", path, number);
                    if (numbers[1] <= 0.0)
                        $fatal(1, "ulura_channel: %s line %0d: transfer gain must be positive", path, number);
                    table_vod.push_back(numbers[0]);
                    table_gain.push_back(numbers[1]);
                end
            end
        end
        $fclose(file);

        foreach (names[k])
            if (given_on[k] == 0) $fatal(1, "ulura_channel: %s: required key '%s' missing", path, names[k]);
        if (table_vod.size() == 0) $fatal(1, "ulura_channel: %s: required key 'transfer' missing", path);
        if (table_vod.size() < 3)
            $fatal(1, "ulura_channel: %s: transfer table has %0d points, at least 3 needed", path, table_vod.size());
        if (table_vod[0] > 0.0 || table_vod[table_vod.size() - 1] < 0.0)
            $fatal(1, "ulura_channel: %s: transfer table does not span vod = 0", path);

        cin = values[0];
        cf = values[1];
        cp = values[2];
        rf = values[3];
        gm = values[4];
        cl = values[5];
        a0 = values[6];
    endtask

    // static transfer as the input vid(vod) that holds each output, from dvid = dvod / gain
    // with the gain taken linear in vod between points
    task automatic build_transfer();
        int last = table_vod.size() - 1, zero = 0;
        real gain_zero, vid_zero;

        while (zero < last - 1 && table_vod[zero + 1] <= 0.0) zero++;
        gain_zero = table_gain[zero] - segment_slope(zero) * table_vod[zero];

        // the table comes from the open-loop sweep and a0 from the trimmed gain run,
        // so the table is scaled to give exactly a0 at zero output
        foreach (table_gain[i]) table_gain[i] = table_gain[i] * a0 / gain_zero;

        table_vid.delete();
        table_vid.push_back(0.0);
        for (int i = 0; i < last; i++)
            table_vid.push_back(table_vid[i] + (table_vod[i + 1] - table_vod[i]) / table_gain[i]
                                * log_ratio(table_gain[i + 1] / table_gain[i]));
        vid_zero = table_vid[zero] - table_vod[zero] / table_gain[zero] * log_ratio(a0 / table_gain[zero]);
        foreach (table_vid[i]) table_vid[i] = table_vid[i] - vid_zero;
        segment = zero;
    endtask

    task automatic transfer(input real output_level, output real input_level, output real slope);
        real gain;
        while (segment > 0 && output_level < table_vod[segment]) segment--;
        while (segment < table_vod.size() - 2 && output_level > table_vod[segment + 1]) segment++;
        gain = table_gain[segment] + segment_slope(segment) * (output_level - table_vod[segment]);
        input_level = table_vid[segment] + (output_level - table_vod[segment]) / table_gain[segment]
                      * log_ratio(gain / table_gain[segment]);
        slope = 1.0 / gain;
    endtask

    // the ota drives gm (vid(vod) - x) into its output, so the table sets its output
    // conductance. a voltage F(x) behind A/gm would cap the current at gm times the input
    // span of the table, under a nanoampere, and slew the output inside the band.
    // past either end of the table the output is held there, as clipped.
    //
    // backward euler in charge form, stable at any step. 256 steps a period hold the gain
    // of a tone within 0.002 dB in midband and 0.06 dB at a corner
    task automatic advance(input real vin_next, input real step);
        real total = cin + cf + cp, load = cl + cf, leak = step / rf, drive = step * gm;
        real held, share, low, high, guess, next, input_level, slope, node, residual;
        bit  low_known = 0, high_known = 0, converged = 0;

        // input node from its charge balance, linear in the new output
        held = (total * x + cf * vod + cin * (vin_next - vin_last)) / (total + leak);
        share = (cf + leak) / (total + leak);

        low = table_vod[0];
        high = table_vod[table_vod.size() - 1];
        guess = vod;

        // newton on the output, kept inside a bracket that shrinks to an end when clipped
        for (int iteration = 0; iteration < 100 && !converged; iteration++) begin
            transfer(guess, input_level, slope);
            node = held - share * guess;
            residual = load * (guess - vod) + cf * (node - x) + drive * (input_level - node) + leak * (node + guess);
            if (residual < 0.0) begin
                low = guess;
                low_known = 1;
            end else begin
                high = guess;
                high_known = 1;
            end
            next = guess - residual / (load - cf * share + drive * (slope + share) + leak * (1.0 - share));
            converged = high - low < NEWTON_TOLERANCE_V || (next - guess < NEWTON_TOLERANCE_V && guess - next < NEWTON_TOLERANCE_V);
            if (!converged) begin
                if (next >= high) next = high_known ? (low + high) / 2.0 : high;
                if (next <= low) next = low_known ? (low + high) / 2.0 : low;
                guess = next;
            end
        end
        vod = guess;
        x = held - share * vod;
    endtask

    initial begin
        real total;
        read_params();
        build_transfer();
        total = cin + cf + cp;
        gain_formula = cin / (cf + total / a0);
        f_high_pass = 1.0 / (2.0 * PI * rf * cf);
        f_low_pass = cf / total * gm / (2.0 * PI * (cl + cf * (cin + cp) / total));
        vout = 0.0;
        ready = 1;
    end

    always @(posedge clock) begin
        if (reset) begin
            x = 0.0;
            vod = 0.0;
        end else begin
            advance(vin, $realtime - time_last);
        end
        vin_last = vin;
        time_last = $realtime;
        vout = vod;
    end

endmodule
