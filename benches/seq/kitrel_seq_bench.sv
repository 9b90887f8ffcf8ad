// ------------------------------------------------------------------------------
// kitrel_seq_bench.sv  ---  self-checking sequencer testbench around the model
// ------------------------------------------------------------------------------

`timescale 1ps / 100fs

module kitrel_seq_bench;

    // ------------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------------

    localparam int  SEED          = 20261221;
    localparam int  RANDOM_RUNS   = 200;
    localparam int  STEPS         = 50;
    localparam int  BEN_EDGE      = 3;
    localparam real SETTLED_AFTER = 500e-9;
    localparam real VBN_MARGIN    = 17.5e-9;
    localparam real AWAKE         = 700e-9;
    localparam int  SHOWN         = 20;

    // Release points, in ps before a CLK rise
    localparam int  PHASES        = 8;
    localparam int  PHASE_PS [PHASES] = '{10, 40, 100, 500, 1250, 2500, 3750, 4900};

    // ------------------------------------------------------------------------------
    // Sequencer and model
    // ------------------------------------------------------------------------------

    real vp, vn, reference_vp, reference_vn;

    kitrel_model model (
        .vp(vp),
        .vn(vn)
    );

    // Steady levels come from a second copy, always awake
    kitrel_model reference (
        .vp(reference_vp),
        .vn(reference_vn)
    );

    logic clk  = 1'b1;
    logic pd   = 1'b0;
    logic ben, ren, mute;

    // The macro's PD gate: SCLK stays high in power-down
    wire  sclk = clk | pd;

    kitrel_sequencer sequencer (.clk(sclk), .*);

    // ------------------------------------------------------------------------------
    // Wake part from the bias block run
    // ------------------------------------------------------------------------------
    // Current of the unit array against time after BEN rises, over its final value

    real wake_time [$];
    real wake_bias [$];
    real vbn_settle;

    task automatic read_wake(input string path);
        int    fd, count, line_number;
        string line;
        real   t, level;

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "%s: cannot open wake table", path);
        line_number = 0;
        while (model.next_line(fd, line_number, line)) begin
            count = $sscanf(line, "%f %f", t, level);
            if (count != 2 || !(level >= 0.0) || level - level != 0.0)
                $fatal(1, "%s:%0d: not a 'time level' line", path, line_number);
            if (wake_time.size() > 0 && !(t > wake_time[wake_time.size() - 1]))
                $fatal(1, "%s:%0d: time does not rise", path, line_number);
            wake_time.push_back(t);
            wake_bias.push_back(level);
        end
        $fclose(fd);
        if (wake_time.size() < 2 || wake_time[0] != 0.0)
            $fatal(1, "%s: the table must start at time 0 and hold two points or more", path);
    endtask

    function automatic real bias_after(input real elapsed);
        int low, high, middle;
        if (elapsed <= 0.0)
            return wake_bias[0];
        if (elapsed >= wake_time[wake_time.size() - 1])
            return wake_bias[wake_bias.size() - 1];
        low  = 0;
        high = wake_time.size() - 1;
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (wake_time[middle] <= elapsed)
                low = middle;
            else
                high = middle;
        end
        return wake_bias[low] + (wake_bias[high] - wake_bias[low])
               * (elapsed - wake_time[low]) / (wake_time[high] - wake_time[low]);
    endfunction

    // ------------------------------------------------------------------------------
    // Steady levels
    // ------------------------------------------------------------------------------

    localparam int LEVEL_PERIODS = 12;

    real level [256];
    real lsb;

    // Mean of the last period, sampled as the bench samples the model
    task automatic find_levels();
        real sum, period, t;
        for (int code = 0; code < 256; code++) begin
            reference.start();
            period = reference.period;
            for (int n = 0; n < LEVEL_PERIODS + 4; n++)
                reference.push_word(code);
            sum = 0.0;
            for (int n = 0; n < LEVEL_PERIODS; n++)
                for (int j = 1; j <= STEPS; j++) begin
                    t = n * period + j * period / STEPS;
                    reference.advance(t);
                    if (n == LEVEL_PERIODS - 1)
                        sum += reference_vn - reference_vp;
                end
            level[code] = sum / STEPS;
        end
        lsb = (level[255] - level[0]) / 255.0;
    endtask

    // ------------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------------

    int  settle_edges, unmute_edges;
    int  edges;
    int  failures, checks, wakes;
    int  host_code;
    real ben_time, release_time;
    real worst_excursion, worst_settled, least_margin;

    function automatic real now_seconds();
        return $realtime * 1.0e-12;
    endfunction

    task automatic fail(input string what);
        failures++;
        if (failures <= SHOWN)
            $display("FAIL %0.3f ns: %s", $realtime / 1000.0, what);
    endtask

    // Outputs against the edge count since release
    task automatic check_outputs(input string where);
        bit want_ben, want_ren, want_mute;
        if (pd) begin
            want_ben  = 1'b0;
            want_ren  = 1'b0;
            want_mute = 1'b1;
        end else begin
            want_ben  = edges >= BEN_EDGE;
            want_ren  = edges >= BEN_EDGE + settle_edges;
            want_mute = edges <  BEN_EDGE + settle_edges + unmute_edges;
        end
        checks++;
        if (ben !== want_ben || ren !== want_ren || mute !== want_mute)
            fail($sformatf("%s, edge %0d after release: BEN %b REN %b MUTE %b, expected %b %b %b",
                           where, edges, ben, ren, mute, want_ben, want_ren, want_mute));
    endtask

    // Stimulus moves on whole ps, so checks half a ps after an edge never race it
    always @(posedge sclk) begin
        if (!pd)
            edges++;
        #0.5 check_outputs("SCLK rise");
    end

    always @(negedge sclk)
        #0.5 check_outputs("SCLK fall");

    always @(posedge pd) begin
        edges = 0;
        #0.5 check_outputs("PD asserted");
    end

    always @(negedge pd)
        release_time = now_seconds();

    always @(posedge ben)
        ben_time = now_seconds();

    // Unmute must wait for the VBN line
    always @(negedge mute) begin
        real margin;
        margin = now_seconds() - ben_time - vbn_settle;
        wakes++;
        if (margin < least_margin)
            least_margin = margin;
        if (margin < VBN_MARGIN)
            fail($sformatf("unmute %0.2f ns after VBN is within 0.6 mV, %0.1f ns needed",
                           margin * 1e9, VBN_MARGIN * 1e9));
    end

    // One period's mean output against the mute and host levels
    task automatic check_period(input real average, input real period_end, input real period);
        real low, high, excursion, error;
        low  = level[128] < level[host_code] ? level[128] : level[host_code];
        high = level[128] < level[host_code] ? level[host_code] : level[128];
        excursion = 0.0;
        if (average < low)
            excursion = (low - average) / lsb;
        if (average > high)
            excursion = (average - high) / lsb;
        if (excursion > worst_excursion)
            worst_excursion = excursion;
        if (excursion > 1.0)
            fail($sformatf("output %0.2f LSB outside the mute and host codes (%0d)",
                           excursion, host_code));

        if (!pd && period_end - period >= release_time + SETTLED_AFTER) begin
            error = (average - level[host_code]) / lsb;
            error = error < 0.0 ? -error : error;
            if (error > worst_settled)
                worst_settled = error;
            if (error > 1.0)
                fail($sformatf("output %0.2f LSB from host code %0d, %0.1f ns after release",
                               error, host_code, (period_end - release_time) * 1e9));
        end
    endtask

    // ------------------------------------------------------------------------------
    // Model stepping
    // ------------------------------------------------------------------------------
    // Controls act at once. The bias level is held over each step.

    int  period_ps, step_ps, step_count, words_pushed;
    real sum;
    bit  running;

    function automatic real bias_now();
        return ben ? bias_after(now_seconds() - ben_time) : 0.0;
    endfunction

    // The host word reaches the model a few periods ahead of its use
    task automatic push_words();
        while (words_pushed < now_seconds() / model.period + 6) begin
            model.push_word(host_code);
            words_pushed++;
        end
    endtask

    task automatic apply_controls();
        push_words();
        model.advance(now_seconds());
        model.set_controls(ben, ren, mute, bias_now());
    endtask

    always @(ben or ren or mute)
        if (running)
            apply_controls();

    task automatic step_model();
        real now;
        now = now_seconds();
        push_words();
        model.advance(now);
        model.set_controls(ben, ren, mute, bias_now());
        sum += vn - vp;
        step_count++;
        if (step_count % STEPS == 0) begin
            check_period(sum / STEPS, now, model.period);
            sum = 0.0;
        end
    endtask

    initial begin
        wait (running);
        forever begin
            #(step_ps);
            step_model();
        end
    end

    // CLK rises on every multiple of the period
    initial begin
        wait (running);
        forever begin
            #(period_ps / 2) clk = 1'b0;
            #(period_ps - period_ps / 2) clk = 1'b1;
        end
    end

    // ------------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------------

    int unsigned state = SEED;

    function automatic int unsigned next_random();
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        return state;
    endfunction

    function automatic int pick(input int low, input int high);
        return low + int'(next_random() % (high - low + 1));
    endfunction

    task automatic wait_seconds(input real seconds);
        #(longint'(seconds * 1e12));
    endtask

    // PD falls the given ps ahead of a CLK rise
    task automatic release_before_rise(input int ahead_ps);
        @(posedge clk);
        #(period_ps - ahead_ps);
        pd = 1'b0;
    endtask

    // The host code changes once a whole period has left the old one
    task automatic power_down(input int code, input real seconds);
        pd = 1'b1;
        #(2 * period_ps);
        host_code = code;
        wait_seconds(seconds);
    endtask

    // A full wake and its settled stretch
    task automatic wake(input int ahead_ps);
        release_before_rise(ahead_ps);
        wait_seconds(AWAKE);
    endtask

    // PD asserted again on the nth SCLK edge after release
    task automatic abort_on_edge(input int count, input bit rising, input int ahead_ps);
        release_before_rise(ahead_ps);
        repeat (count)
            if (rising)
                @(posedge sclk);
            else
                @(negedge sclk);
        pd = 1'b1;
        wait_seconds(20e-9);
        wake(PHASE_PS[count % PHASES]);
    endtask

    task automatic pulse(input int width_ps);
        pd = 1'b1;
        #(width_ps);
        pd = 1'b0;
    endtask

    initial begin
        string params_path, wake_path;
        int    last_edge, expected_wakes, random_runs;

        if (!$value$plusargs("params=%s", params_path))
            $fatal(1, "no +params=FILE");
        if (!$value$plusargs("wake=%s", wake_path))
            $fatal(1, "no +wake=FILE");
        if (!$value$plusargs("vbn_settle=%f", vbn_settle) || !(vbn_settle >= 0.0))
            $fatal(1, "no +vbn_settle=SECONDS");
        if (!$value$plusargs("random_runs=%d", random_runs))
            random_runs = RANDOM_RUNS;

        model.read_parameters(params_path);
        reference.read_parameters(params_path);
        read_wake(wake_path);
        model.start();

        period_ps = int'(model.period * 1e12);
        if (period_ps % STEPS != 0 || model.period * 1e12 - period_ps != 0.0)
            $fatal(1, "period %g s is not a whole number of %0d-step ps", model.period, STEPS);
        step_ps      = period_ps / STEPS;
        settle_edges = sequencer.SETTLE;
        unmute_edges = sequencer.UNMUTE;
        last_edge    = BEN_EDGE + settle_edges + unmute_edges;
        find_levels();
        if (!(lsb > 0.0))
            $fatal(1, "model LSB %g is not positive", lsb);

        least_margin    = 1.0;
        worst_excursion = 0.0;
        worst_settled   = 0.0;
        host_code       = 255;
        running         = 1'b1;
        pd              = 1'b1;

        // Long power-down, clock running
        wait_seconds(2e-6);
        wake(PHASE_PS[0]);
        expected_wakes = 1;

        // Release at eight phases against CLK
        for (int p = 0; p < PHASES; p++) begin
            power_down(p % 2 == 0 ? 0 : 255, 50e-9);
            wake(PHASE_PS[p]);
        end
        expected_wakes += PHASES;

        // PD on every SCLK edge of the wake
        for (int count = 1; count <= last_edge + 1; count++)
            for (int rising = 0; rising < 2; rising++) begin
                power_down(count % 3 == 0 ? 0 : 255, 20e-9);
                abort_on_edge(count, rising != 0, PHASE_PS[(count + rising) % PHASES]);
            end
        expected_wakes += 2 * (last_edge + 1);

        // 1 ns PD pulses, awake and waking
        for (int n = 0; n < 4; n++) begin
            #(pick(0, period_ps - 1));
            pulse(1000);
            wait_seconds(AWAKE);
        end
        for (int p = 0; p < PHASES; p++) begin
            power_down(255, 20e-9);
            release_before_rise(PHASE_PS[p]);
            repeat (BEN_EDGE + p * (last_edge - BEN_EDGE) / (PHASES - 1)) @(posedge sclk);
            #(pick(0, period_ps - 1));
            pulse(1000);
            wait_seconds(AWAKE);
        end
        expected_wakes += 4 + PHASES;

        // Long idle
        power_down(200, 50e-9);
        wake(PHASE_PS[3]);
        wait_seconds(20e-6);
        expected_wakes += 1;

        // Random PD sequences
        for (int run = 0; run < random_runs; run++) begin
            int events;
            power_down(pick(0, 255), 30e-9);
            events = pick(1, 6);
            for (int e = 0; e < events; e++) begin
                #(pick(0, period_ps - 1));
                pd = 1'b0;
                #(pick(10, 250000));
                pd = 1'b1;
                #(pick(10, 100000));
            end
            wake(pick(0, period_ps - 1));
        end

        if (wakes < expected_wakes + random_runs)
            fail($sformatf("%0d unmutes, at least %0d expected", wakes,
                           expected_wakes + random_runs));

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("wakes = %0d", wakes);
        $display("excursion_lsb = %0.4f", worst_excursion);
        $display("settled_error_lsb = %0.4f", worst_settled);
        $display("unmute_margin_ns = %0.3f", least_margin * 1e9);
        $display("vbn_settle_ns = %0.3f", vbn_settle * 1e9);
        $display("lsb_mv = %0.4f", lsb * 1e3);
        $finish;
    end

endmodule
