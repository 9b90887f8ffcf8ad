// ------------------------------------------------------------------------------
// kitrel_model.sv  ---  behavioural model of both sub-DACs
// ------------------------------------------------------------------------------

`timescale 1ps / 1ps

module kitrel_model (
    output real vp,
    output real vn
);

    localparam int SIDES   = 2;
    localparam int CELLS   = 19;
    localparam int BINARY  = 4;
    localparam int GLOBALS = 9;
    localparam int FIELDS  = 7;
    localparam int NAMES   = GLOBALS + FIELDS * SIDES * CELLS;
    localparam int EVENTS  = SIDES * (2 * CELLS + 1);

    // Simultaneous events run in this order
    localparam int PASS_OFF = 0;
    localparam int DATA     = 1;
    localparam int PASS_ON  = 2;

    // ------------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------------

    real value [NAMES];

    real period, vdd_load, r_load_p, r_load_n, c_out, v0, t_b, delta_a, delta_b;
    real i0      [SIDES][CELLS];
    real g       [SIDES][CELLS];
    real trickle [SIDES][CELLS];
    real tau     [SIDES][CELLS];
    real tc      [SIDES][CELLS];
    real q       [SIDES][CELLS];
    real td      [SIDES][CELLS];

    function automatic string global_name(input int index);
        case (index)
            0:       return "period";
            1:       return "vdd_load";
            2:       return "r_load_p";
            3:       return "r_load_n";
            4:       return "c_out";
            5:       return "v0";
            6:       return "t_b";
            7:       return "delta_a";
            default: return "delta_b";
        endcase
    endfunction

    function automatic string field_name(input int field);
        case (field)
            0:       return "i0";
            1:       return "g";
            2:       return "trickle";
            3:       return "tau";
            4:       return "tc";
            5:       return "q";
            default: return "td";
        endcase
    endfunction

    // Cell names run field by field, then a before b, then k
    function automatic string parameter_name(input int index);
        int rest, field, side, k;
        if (index < GLOBALS)
            return global_name(index);
        rest  = index - GLOBALS;
        k     = rest % CELLS;
        side  = (rest / CELLS) % SIDES;
        field = rest / (CELLS * SIDES);
        return $sformatf("%s_%s_%0d", field_name(field), side == 0 ? "a" : "b", k);
    endfunction

    function automatic int parameter_index(input string name);
        for (int index = 0; index < NAMES; index++)
            if (parameter_name(index) == name)
                return index;
        return -1;
    endfunction

    function automatic int parameter_count();
        return NAMES;
    endfunction

    task automatic set_parameter(input int index, input real number);
        if (index < 0 || index >= NAMES)
            $fatal(1, "kitrel_model: parameter index %0d outside 0..%0d", index, NAMES - 1);
        value[index] = number;
    endtask

    function automatic real cell_value(input int field, input int side, input int k);
        return value[GLOBALS + (field * SIDES + side) * CELLS + k];
    endfunction

    // ------------------------------------------------------------------------------
    // Text
    // ------------------------------------------------------------------------------

    function automatic bit is_space(input byte c);
        return c == " " || c == "\t" || c == "\r" || c == "\n";
    endfunction

    function automatic bit is_digit(input byte c);
        return c >= "0" && c <= "9";
    endfunction

    function automatic string trim(input string text);
        int first, last;
        first = 0;
        last  = text.len() - 1;
        while (first <= last && is_space(text[first]))
            first++;
        while (last >= first && is_space(text[last]))
            last--;
        return first > last ? "" : text.substr(first, last);
    endfunction

    function automatic string strip_comment(input string text);
        for (int i = 0; i < text.len(); i++)
            if (text[i] == "#")
                return i == 0 ? "" : text.substr(0, i - 1);
        return text;
    endfunction

    function automatic bit has_space(input string text);
        for (int i = 0; i < text.len(); i++)
            if (is_space(text[i]))
                return 1'b1;
        return 1'b0;
    endfunction

    function automatic bit is_integer(input string text);
        if (text.len() == 0)
            return 1'b0;
        for (int i = 0; i < text.len(); i++)
            if (!is_digit(text[i]))
                return 1'b0;
        return 1'b1;
    endfunction

    // Decimal number with optional sign, fraction and exponent
    function automatic bit is_number(input string text);
        int i, mantissa, exponent;
        i        = 0;
        mantissa = 0;
        exponent = 0;
        if (i < text.len() && (text[i] == "+" || text[i] == "-"))
            i++;
        while (i < text.len() && is_digit(text[i])) begin
            i++;
            mantissa++;
        end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && is_digit(text[i])) begin
                i++;
                mantissa++;
            end
        end
        if (mantissa == 0)
            return 1'b0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < text.len() && (text[i] == "+" || text[i] == "-"))
                i++;
            while (i < text.len() && is_digit(text[i])) begin
                i++;
                exponent++;
            end
            if (exponent == 0)
                return 1'b0;
        end
        return i == text.len();
    endfunction

    function automatic bit is_finite(input real number);
        return number == number && number - number == 0.0;
    endfunction

    // ------------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------------

    // Next line that holds more than a comment, trimmed; 0 at the end of the file
    function automatic bit next_line(input int fd, inout int line_number, output string line);
        while ($fgets(line, fd) != 0) begin
            line_number++;
            line = trim(strip_comment(line));
            if (line.len() != 0)
                return 1'b1;
        end
        return 1'b0;
    endfunction

    task automatic read_parameters(input string path);
        int    fd, line_number, index, split, missing;
        int    seen [];
        string line, name, text;
        real   number;

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "%s: cannot open parameter file", path);
        seen = new[parameter_count()];

        line_number = 0;
        while (next_line(fd, line_number, line)) begin
            split = -1;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "=") begin
                    if (split >= 0)
                        $fatal(1, "%s:%0d: more than one '='", path, line_number);
                    split = i;
                end
            if (split <= 0 || split == line.len() - 1)
                $fatal(1, "%s:%0d: not a 'name = value' line", path, line_number);

            name = trim(line.substr(0, split - 1));
            text = trim(line.substr(split + 1, line.len() - 1));
            if (name.len() == 0 || has_space(name) || !is_number(text))
                $fatal(1, "%s:%0d: not a 'name = value' line", path, line_number);

            index = parameter_index(name);
            if (index < 0)
                $fatal(1, "%s:%0d: unknown parameter %s", path, line_number, name);
            if (seen[index] != 0)
                $fatal(1, "%s:%0d: %s repeated (first on line %0d)", path, line_number, name,
                       seen[index]);

            number = text.atoreal();
            if (!is_finite(number))
                $fatal(1, "%s:%0d: %s = %s is not finite", path, line_number, name, text);
            seen[index] = line_number;
            set_parameter(index, number);
        end
        $fclose(fd);

        missing = 0;
        foreach (seen[i])
            if (seen[i] == 0) begin
                $fdisplay(32'h8000_0002, "%s: no value for %s", path, parameter_name(i));
                missing++;
            end
        if (missing > 0)
            $fatal(1, "%s: %0d parameters missing", path, missing);
    endtask

    task automatic unpack_parameters();
        period   = value[0];
        vdd_load = value[1];
        r_load_p = value[2];
        r_load_n = value[3];
        c_out    = value[4];
        v0       = value[5];
        t_b      = value[6];
        delta_a  = value[7];
        delta_b  = value[8];

        for (int s = 0; s < SIDES; s++)
            for (int k = 0; k < CELLS; k++) begin
                i0[s][k]      = cell_value(0, s, k);
                g[s][k]       = cell_value(1, s, k);
                trickle[s][k] = cell_value(2, s, k);
                tau[s][k]     = cell_value(3, s, k);
                tc[s][k]      = cell_value(4, s, k);
                q[s][k]       = cell_value(5, s, k);
                td[s][k]      = cell_value(6, s, k);
            end

        if (!(period > 0.0) || !(r_load_p > 0.0) || !(r_load_n > 0.0) || !(c_out > 0.0))
            $fatal(1, "kitrel_model: period, r_load_p, r_load_n and c_out must be positive");
        if (!(delta_a > -period / 2.0 && delta_a < period / 2.0)
                || !(delta_b > -period / 2.0 && delta_b < period / 2.0))
            $fatal(1, "kitrel_model: delta_a and delta_b must lie inside (-period/2, period/2)");
        for (int s = 0; s < SIDES; s++)
            for (int k = 0; k < CELLS; k++)
                if (!(tc[s][k] >= 0.0))
                    $fatal(1, "kitrel_model: %s is negative",
                           parameter_name(GLOBALS + (4 * SIDES + s) * CELLS + k));
                else if (!(td[s][k] >= 0.0 && td[s][k] < period / 2.0 + (s == 0 ? delta_a : delta_b)))
                    $fatal(1, "kitrel_model: %s lies outside the pass window",
                           parameter_name(GLOBALS + (6 * SIDES + s) * CELLS + k));
    endtask

    // ------------------------------------------------------------------------------
    // Cells and data
    // ------------------------------------------------------------------------------

    int words [$];

    function automatic bit cell_bit(input int code, input int k);
        if (k < BINARY)
            return bit'((code >> k) & 1);
        return (code / 16) > (k - BINARY);
    endfunction

    task automatic push_word(input int code);
        if (code < 0 || code > 255)
            $fatal(1, "kitrel_model: code %0d outside 0..255", code);
        words.push_back(code);
    endtask

    // ------------------------------------------------------------------------------
    // Event table
    // ------------------------------------------------------------------------------
    // Every edge repeats each period, so one period's edges are sorted once. An
    // edge of period m at m*T + offset acts for word m + shift.

    real event_offset [EVENTS];
    int  event_shift  [EVENTS];
    int  event_kind   [EVENTS];
    int  event_side   [EVENTS];
    int  event_cell   [EVENTS];
    int  event_count;

    task automatic add_event(input real raw, input int kind, input int side, input int k);
        real wraps, offset;
        wraps  = $floor(raw / period);
        offset = raw - wraps * period;
        if (offset >= period) begin
            offset = offset - period;
            wraps  = wraps + 1.0;
        end
        if (offset < 0.0)
            offset = 0.0;

        event_offset[event_count] = offset;
        event_shift[event_count]  = -int'(wraps);
        event_kind[event_count]   = kind;
        event_side[event_count]   = side;
        event_cell[event_count]   = k;
        event_count++;
    endtask

    function automatic bit event_before(input int i, input int j);
        if (event_offset[i] != event_offset[j])
            return event_offset[i] < event_offset[j];
        return event_kind[i] < event_kind[j];
    endfunction

    task automatic swap_events(input int i, input int j);
        real offset;
        int  shift, kind, side, k;
        offset = event_offset[i]; event_offset[i] = event_offset[j]; event_offset[j] = offset;
        shift  = event_shift[i];  event_shift[i]  = event_shift[j];  event_shift[j]  = shift;
        kind   = event_kind[i];   event_kind[i]   = event_kind[j];   event_kind[j]   = kind;
        side   = event_side[i];   event_side[i]   = event_side[j];   event_side[j]   = side;
        k      = event_cell[i];   event_cell[i]   = event_cell[j];   event_cell[j]   = k;
    endtask

    task automatic build_events();
        real start, delta;
        event_count = 0;

        // Pass windows and data edges of word 0. A cell's current and its edge
        // charge start td after its leaf opens the pass device, while nodes c
        // and s recharge from the cell's own current.
        for (int s = 0; s < SIDES; s++) begin
            start = s == 0 ? 0.0 : t_b;
            delta = s == 0 ? delta_a : delta_b;
            add_event(start - (period / 2.0 - delta) / 2.0, DATA, s, 0);
            for (int k = 0; k < CELLS; k++) begin
                add_event(start + tau[s][k] + td[s][k], PASS_ON, s, k);
                add_event(start + tau[s][k] + period / 2.0 + delta, PASS_OFF, s, k);
            end
        end

        for (int i = 1; i < event_count; i++)
            for (int j = i; j > 0 && event_before(j, j - 1); j--)
                swap_events(j, j - 1);
    endtask

    // ------------------------------------------------------------------------------
    // Power-down controls
    // ------------------------------------------------------------------------------
    // The defaults give the awake DAC. A bias below 1 scales every cell's current
    // and conductance, as the VBN line sets them during a wake. With the
    // resampling clock held, A passes and B dumps, as the stopped splitter leaves
    // them. Mute plays the mid-scale code at the drivers, while the flip-flops
    // keep capturing the host words.

    localparam int MUTE_CODE = 128;

    real bias;
    bit  enabled;
    bit  held;
    bit  muted;
    int  captured [SIDES];

    // ------------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------------

    real now;
    int  period_index;
    int  event_index;
    bit  primed;

    bit  pass [SIDES][CELLS];
    bit  data [SIDES][CELLS];
    real x_p  [SIDES][CELLS];
    real x_n  [SIDES][CELLS];

    // Parameters must be set before start, and words pushed before advance
    task automatic start();
        unpack_parameters();
        build_events();

        words.delete();
        now          = 0.0;
        period_index = 0;
        event_index  = 0;
        primed       = 1'b0;
        bias         = 1.0;
        enabled      = 1'b1;
        held         = 1'b0;
        muted        = 1'b0;
        captured[0]  = 0;
        captured[1]  = 0;
        vp           = vdd_load;
        vn           = vdd_load;
        for (int s = 0; s < SIDES; s++)
            for (int k = 0; k < CELLS; k++) begin
                pass[s][k] = 1'b0;
                data[s][k] = 1'b0;
                x_p[s][k]  = 0.0;
                x_n[s][k]  = 0.0;
            end
    endtask

    function automatic real time_now();
        return now;
    endfunction

    // ------------------------------------------------------------------------------
    // Edges
    // ------------------------------------------------------------------------------

    task automatic drive_data(input int side);
        int code;
        code = muted ? MUTE_CODE : captured[side];
        for (int k = 0; k < CELLS; k++)
            data[side][k] = cell_bit(code, k);
    endtask

    // The flip-flops clear while the bias is off
    task automatic load_word(input int side, input int word);
        captured[side] = enabled ? words[word] : 0;
        drive_data(side);
    endtask

    // Takes effect from the model's present time, so advance to it first
    task automatic set_controls(input bit bias_enable, input bit clock_enable, input bit mute,
                                input real bias_level);
        if (!(bias_level >= 0.0) || bias_level - bias_level != 0.0)
            $fatal(1, "kitrel_model: bias level %g is not a finite non-negative number",
                   bias_level);
        enabled = bias_enable;
        held    = !clock_enable;
        bias    = bias_enable ? bias_level : 0.0;
        if (!bias_enable) begin
            captured[0] = 0;
            captured[1] = 0;
        end
        if (mute != muted || !bias_enable) begin
            muted = mute;
            drive_data(0);
            drive_data(1);
        end
    endtask

    // Edge charge enters the side that the data select, as an impulse
    task automatic edge_charge(input int side, input int k, input real charge);
        if (data[side][k])
            vp = vp - charge / c_out;
        else
            vn = vn - charge / c_out;
    endtask

    task automatic apply_event();
        int word, side, k;
        word = period_index + event_shift[event_index];
        side = event_side[event_index];
        k    = event_cell[event_index];

        // Windows and data of words before the first are not played
        if (word < 0)
            return;
        if (word >= words.size())
            $fatal(1, "kitrel_model: word %0d is needed at %g s, only %0d given",
                   word, now, words.size());

        case (event_kind[event_index])
            DATA:
                load_word(side, word);
            PASS_ON: begin
                pass[side][k] = 1'b1;
                if (!held)
                    edge_charge(side, k, q[side][k] * bias);
            end
            default: begin
                pass[side][k] = 1'b0;
                if (!held)
                    edge_charge(side, k, -q[side][k] * bias);
            end
        endcase
    endtask

    function automatic real event_time();
        return period_index * period + event_offset[event_index];
    endfunction

    task automatic next_event();
        event_index++;
        if (event_index == event_count) begin
            event_index = 0;
            period_index++;
        end
    endtask

    // ------------------------------------------------------------------------------
    // Settling between edges
    // ------------------------------------------------------------------------------

    // The pole takes g (v - v0) at the sub-step's mean conductance and i0
    // exactly, as a settled level plus one decaying term a cell, so a sub-step
    // may be long against tc and c_out * r_load.

    real cell_decay [SIDES][CELLS];

    // (1 - exp(-a)) / a, as a series where the difference cancels
    function automatic real mean_decay(input real a, input real decay);
        if (a < 1.0e-3)
            return 1.0 - a / 2.0 + a * a / 6.0 - a * a * a / 24.0;
        return (1.0 - decay) / a;
    endfunction

    // (exp(-a) - exp(-b)) / (b - a), likewise
    function automatic real decay_difference(input real a, input real b,
                                             input real decay_a, input real decay_b);
        real d;
        d = b - a;
        if (d < 1.0e-3 && d > -1.0e-3)
            return decay_a * (1.0 - d / 2.0 + d * d / 6.0 - d * d * d / 24.0);
        return (decay_a - decay_b) / d;
    endfunction

    task automatic settle(input real span);
        real target_p, target_n, mean_p, mean_n, fraction, a;
        real conductance_p, conductance_n, total_p, total_n, pole_p, pole_n, decay_p, decay_n;
        real source_p, source_n, transient_p, transient_n, settled_p, settled_n;
        bit  on;

        if (span <= 0.0)
            return;

        // Cell decay, mean conductance
        conductance_p = 0.0;
        conductance_n = 0.0;
        for (int s = 0; s < SIDES; s++)
            for (int k = 0; k < CELLS; k++) begin
                on       = held ? s == 0 : pass[s][k];
                target_p = (on && data[s][k])  ? 1.0 : 0.0;
                target_n = (on && !data[s][k]) ? 1.0 : 0.0;
                if (tc[s][k] > 0.0) begin
                    a                = span / tc[s][k];
                    cell_decay[s][k] = $exp(-a);
                    fraction         = mean_decay(a, cell_decay[s][k]);
                    mean_p           = target_p + (x_p[s][k] - target_p) * fraction;
                    mean_n           = target_n + (x_n[s][k] - target_n) * fraction;
                end else begin
                    cell_decay[s][k] = 0.0;
                    mean_p           = target_p;
                    mean_n           = target_n;
                end
                conductance_p += mean_p * g[s][k] * bias;
                conductance_n += mean_n * g[s][k] * bias;
            end

        // Output poles
        total_p = 1.0 / r_load_p + conductance_p;
        total_n = 1.0 / r_load_n + conductance_n;
        pole_p  = span * total_p / c_out;
        pole_n  = span * total_n / c_out;
        decay_p = $exp(-pole_p);
        decay_n = $exp(-pole_n);

        // Source current, trickle, own settling of x_P and x_N
        source_p    = 0.0;
        source_n    = 0.0;
        transient_p = 0.0;
        transient_n = 0.0;
        for (int s = 0; s < SIDES; s++)
            for (int k = 0; k < CELLS; k++) begin
                on       = held ? s == 0 : pass[s][k];
                target_p = (on && data[s][k])  ? 1.0 : 0.0;
                target_n = (on && !data[s][k]) ? 1.0 : 0.0;
                source_p += target_p * i0[s][k] * bias;
                source_n += target_n * i0[s][k] * bias;
                if (data[s][k])
                    source_p += trickle[s][k] * bias;
                else
                    source_n += trickle[s][k] * bias;

                if (tc[s][k] > 0.0) begin
                    a = span / tc[s][k];
                    transient_p += (x_p[s][k] - target_p) * i0[s][k] * bias * span
                                   * decay_difference(pole_p, a, decay_p, cell_decay[s][k]);
                    transient_n += (x_n[s][k] - target_n) * i0[s][k] * bias * span
                                   * decay_difference(pole_n, a, decay_n, cell_decay[s][k]);
                end
                x_p[s][k] = target_p + (x_p[s][k] - target_p) * cell_decay[s][k];
                x_n[s][k] = target_n + (x_n[s][k] - target_n) * cell_decay[s][k];
            end

        settled_p = v0 + ((vdd_load - v0) / r_load_p - source_p) / total_p;
        settled_n = v0 + ((vdd_load - v0) / r_load_n - source_n) / total_n;
        vp = settled_p + (vp - settled_p) * decay_p - transient_p / c_out;
        vn = settled_n + (vn - settled_n) * decay_n - transient_n / c_out;
    endtask

    // ------------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------------

    task automatic advance(input real end_time);
        real edge_time;

        if (end_time < now)
            $fatal(1, "kitrel_model: cannot step back from %g s to %g s", now, end_time);

        // Before the first edge both sub-DACs hold the first word
        if (!primed) begin
            if (words.size() == 0)
                $fatal(1, "kitrel_model: no word given");
            for (int s = 0; s < SIDES; s++)
                load_word(s, 0);
            primed = 1'b1;
        end

        forever begin
            edge_time = event_time();
            if (edge_time > end_time)
                break;
            settle(edge_time - now);
            now = edge_time;
            apply_event();
            next_event();
        end
        settle(end_time - now);
        now = end_time;

        if (vp != vp || vn != vn || vp - vp != 0.0 || vn - vn != 0.0)
            $fatal(1, "kitrel_model: output not finite at %g s", now);
    endtask

endmodule
