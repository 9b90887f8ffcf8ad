// ------------------------------------------------------------------------------
// kitrel_model_run.sv  ---  runs the behavioural model over a code file
// ------------------------------------------------------------------------------

`timescale 1ps / 1ps

module kitrel_model_run;

    localparam int DEFAULT_STEPS = 64;
    localparam int MAX_STEPS     = 1000000;

    // A's data for the next word move before the last period ends, so the last
    // word is held for a few more.
    localparam int HELD_WORDS    = 3;

    real vp, vn;

    kitrel_model model (
        .vp(vp),
        .vn(vn)
    );

    // ------------------------------------------------------------------------------
    // Code file
    // ------------------------------------------------------------------------------

    task automatic read_codes(input string path, ref int codes [$]);
        int    fd, line_number, code;
        string line;

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "%s: cannot open code file", path);

        line_number = 0;
        while (model.next_line(fd, line_number, line)) begin
            if (!model.is_integer(line) || line.len() > 3)
                $fatal(1, "%s:%0d: not a code 0..255: %s", path, line_number, line);
            code = line.atoi();
            if (code > 255)
                $fatal(1, "%s:%0d: code %0d outside 0..255", path, line_number, code);
            codes.push_back(code);
        end
        $fclose(fd);

        if (codes.size() == 0)
            $fatal(1, "%s: no codes", path);
    endtask

    // ------------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------------

    initial begin
        string params_path, codes_path, out_path, steps_text;
        int    codes [$];
        int    steps, fd, rows;
        real   period, t;

        if (!$value$plusargs("params=%s", params_path))
            $fatal(1, "no +params=FILE");
        if (!$value$plusargs("codes=%s", codes_path))
            $fatal(1, "no +codes=FILE");
        if (!$value$plusargs("out=%s", out_path))
            $fatal(1, "no +out=FILE");
        steps = DEFAULT_STEPS;
        if ($value$plusargs("steps=%s", steps_text)) begin
            if (!model.is_integer(steps_text) || steps_text.len() > 7)
                $fatal(1, "+steps=%s is not a whole number", steps_text);
            steps = steps_text.atoi();
            if (steps < 1 || steps > MAX_STEPS)
                $fatal(1, "+steps=%0d outside 1..%0d", steps, MAX_STEPS);
        end

        model.read_parameters(params_path);
        read_codes(codes_path, codes);

        model.start();
        foreach (codes[n])
            model.push_word(codes[n]);
        for (int n = 0; n < HELD_WORDS; n++)
            model.push_word(codes[codes.size() - 1]);
        period = model.period;

        fd = $fopen(out_path, "w");
        if (fd == 0)
            $fatal(1, "%s: cannot write", out_path);
        $fwrite(fd, "time vp vn\n");
        $fwrite(fd, "%.15e %.15e %.15e\n", 0.0, vp, vn);

        // Step boundaries, with each period's first on its exact multiple of T
        rows = 1;
        for (int n = 0; n < codes.size(); n++)
            for (int j = 1; j <= steps; j++) begin
                t = j == steps ? (n + 1) * period : n * period + j * (period / steps);
                model.advance(t);
                $fwrite(fd, "%.15e %.15e %.15e\n", t, vp, vn);
                rows++;
            end
        $fclose(fd);

        $display("periods = %0d", codes.size());
        $display("steps = %0d", steps);
        $display("rows = %0d", rows);
        $finish;
    end

endmodule
