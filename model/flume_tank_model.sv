// ---------------------------------------------------------------------------
// flume_tank_model.sv  Real-number class E model of the branch
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module flume_tank_model #(
    parameter int STEPS = 200
) (
    input  logic [3:0] code,
    input  real        duty,
    input  real        vpa,
    output real        pout_w,
    output real        pdc_w,
    output real        von_v
);

    // ---------------------------------------------------------------- parameters
    // Board values default to the board model's. While the switch is off, SW
    // below -vrev_v is clamped by the stack's reverse conduction, a conductance
    // of 1/rrev_ohm from that knee. Below vlow_v the stack adds clow_f to the
    // small-signal capacitance, because the cascode conducts again there. The
    // bank's loss is a conductance gsw_s from SW to vpa, which carries no DC.
    // While the cascode gate still rises after turn-on, the stack's resistance
    // is ron_early_ohm in windows of ron_window_s, then ron_ohm.
    localparam int WINDOWS = 8;

    real ron_ohm;
    real ron_early_ohm [0:WINDOWS-1];
    real ron_window_s = 0.0;
    real csw_f [0:15];
    real gsw_s [0:15];
    real lfeed_h     = 2.4e-9;
    real lout_h      = 11.37e-9;
    real qcoil       = 15.0;
    real xexcess_ohm = 20.0;
    real rload_ohm   = 20.0;
    real fcarrier_hz = 1.4e9;
    real vrev_v      = 0.0;
    real rrev_ohm    = 0.0;
    real clow_f      = 0.0;
    real vlow_v      = 0.0;

    bit  loaded = 1'b0;
    int  revision = 0;

    // ---------------------------------------------------------------- parameter file
    function automatic bit assign_parameter(input string name, input real value);
        int    index;
        string digits;
        if      (name == "ron_ohm")     ron_ohm     = value;
        else if (name == "lfeed_h")     lfeed_h     = value;
        else if (name == "lout_h")      lout_h      = value;
        else if (name == "qcoil")       qcoil       = value;
        else if (name == "xexcess_ohm") xexcess_ohm = value;
        else if (name == "rload_ohm")   rload_ohm   = value;
        else if (name == "fcarrier_hz") fcarrier_hz = value;
        else if (name == "vrev_v")      vrev_v      = value;
        else if (name == "rrev_ohm")    rrev_ohm    = value;
        else if (name == "clow_f")      clow_f      = value;
        else if (name == "vlow_v")      vlow_v      = value;
        else if (name == "ron_window_s") ron_window_s = value;
        else if (name.len() == 14 && name.substr(0, 8) == "ron_early" && name.substr(10, 13) == "_ohm") begin
            digits = name.substr(9, 9);
            index = digits.atoi();
            if (index >= WINDOWS || $sformatf("%0d", index) != digits)
                return 1'b0;
            ron_early_ohm[index] = value;
        end
        else if (name.len() == 7 && name.substr(0, 2) == "csw" && name.substr(5, 6) == "_f" ||
                 name.len() == 7 && name.substr(0, 2) == "gsw" && name.substr(5, 6) == "_s") begin
            digits = name.substr(3, 4);
            index = digits.atoi();
            if (index > 15 || $sformatf("%02d", index) != digits)
                return 1'b0;
            if (name.substr(0, 0) == "c")
                csw_f[index] = value;
            else
                gsw_s[index] = value;
        end else
            return 1'b0;
        return 1'b1;
    endfunction

    initial begin : read_parameters
        string path;
        string line;
        string name;
        string rest;
        string tail;
        string digits;
        real   value;
        int    file;
        int    fields;
        bit    seen [0:16];

        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "flume_tank_model: no +model_params=<file>");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "flume_tank_model: cannot open %s", path);
        foreach (seen[index])
            seen[index] = 1'b0;
        foreach (gsw_s[index])
            gsw_s[index] = 0.0;
        foreach (ron_early_ohm[index])
            ron_early_ohm[index] = 0.0;

        while ($fgets(line, file)) begin
            name = "";
            fields = $sscanf(line, "%s %s", name, rest);
            if (fields < 1 || name.substr(0, 0) == "#")
                continue;
            if (fields < 2 || $sscanf(rest, "%f%s", value, tail) != 1)
                $fatal(1, "flume_tank_model: %s has no number in line: %s", path, line);
            if (!assign_parameter(name, value))
                $fatal(1, "flume_tank_model: %s names an unknown parameter %s", path, name);
            if (name == "ron_ohm")
                seen[16] = 1'b1;
            else if (name.substr(0, 2) == "csw") begin
                digits = name.substr(3, 4);
                seen[digits.atoi()] = 1'b1;
            end
        end
        $fclose(file);

        if (!seen[16])
            $fatal(1, "flume_tank_model: %s has no ron_ohm", path);
        for (int index = 0; index < 16; index++)
            if (!seen[index])
                $fatal(1, "flume_tank_model: %s has no csw%02d_f", path, index);
        if (ron_ohm <= 0.0 || lfeed_h <= 0.0 || lout_h <= 0.0 || qcoil <= 0.0 || rload_ohm <= 0.0)
            $fatal(1, "flume_tank_model: %s holds a resistance, coil or Q that is not positive", path);
        for (int index = 0; index < 16; index++)
            if (csw_f[index] <= 0.0 || gsw_s[index] < 0.0)
                $fatal(1, "flume_tank_model: csw%02d_f or gsw%02d_s in %s is out of range", index, index, path);
        if (clow_f < 0.0 || vlow_v < 0.0)
            $fatal(1, "flume_tank_model: clow_f or vlow_v in %s is negative", path);
        if (rrev_ohm <= 0.0)
            rrev_ohm = ron_ohm;
        foreach (ron_early_ohm[index])
            if (ron_early_ohm[index] <= 0.0)
                ron_early_ohm[index] = ron_ohm;
        if (ron_window_s < 0.0)
            $fatal(1, "flume_tank_model: ron_window_s in %s is negative", path);
        loaded = 1'b1;
    end

    // ---------------------------------------------------------------- step matrices
    // The state is feed current, SW voltage, output branch current and filter
    // capacitor voltage, with a fifth entry held at 1 for the sources. Each mode
    // is linear, so a step is an exact exponential of its 5 x 5 matrix.
    localparam int ON    = 0;
    localparam int OFF   = 1;
    localparam int LOW   = 2;
    localparam int CLAMP = 3;
    localparam int MODES = 4;
    localparam int FULL  = 0;
    localparam int HEAD  = MODES;
    localparam int TAIL  = 2 * MODES;
    localparam int EARLY = 3 * MODES;
    localparam int SLOTS = 3 * MODES + WINDOWS;

    real generator [0:24];
    real term      [0:24];
    real total     [0:24];
    real product   [0:24];
    real steps     [0:SLOTS*25-1];
    real step_time [0:SLOTS-1];

    function automatic void exponential(input int slot);
        real norm;
        real row;
        int  squarings;
        squarings = 0;
        norm = 0.0;
        for (int r = 0; r < 5; r++) begin
            row = 0.0;
            for (int c = 0; c < 5; c++)
                row += (generator[5*r+c] < 0.0) ? -generator[5*r+c] : generator[5*r+c];
            if (row > norm)
                norm = row;
        end
        while (norm > 0.25) begin
            norm /= 2.0;
            squarings++;
        end
        for (int index = 0; index < 25; index++) begin
            generator[index] /= 2.0 ** squarings;
            term[index]  = (index % 6 == 0) ? 1.0 : 0.0;
            total[index] = term[index];
        end

        // Taylor series
        for (int order = 1; order <= 12; order++) begin
            for (int r = 0; r < 5; r++)
                for (int c = 0; c < 5; c++) begin
                    product[5*r+c] = 0.0;
                    for (int k = 0; k < 5; k++)
                        product[5*r+c] += term[5*r+k] * generator[5*k+c];
                end
            for (int index = 0; index < 25; index++) begin
                term[index] = product[index] / order;
                total[index] += term[index];
            end
        end

        // squaring
        repeat (squarings) begin
            for (int r = 0; r < 5; r++)
                for (int c = 0; c < 5; c++) begin
                    product[5*r+c] = 0.0;
                    for (int k = 0; k < 5; k++)
                        product[5*r+c] += total[5*r+k] * total[5*k+c];
                end
            for (int index = 0; index < 25; index++)
                total[index] = product[index];
        end
        for (int index = 0; index < 25; index++)
            steps[25*slot+index] = total[index];
    endfunction

    // Switch current g * vsw + offset in each mode, and the bank's loss.
    function automatic void build_step(input int slot, input int mode, input real csw, input real loss,
                                       input real supply, input real length, input real resistance);
        real omega;
        real rfeed;
        real rout;
        real cout;
        real conductance;
        real offset;
        omega = 2.0 * 3.14159265358979 * fcarrier_hz;
        rfeed = omega * lfeed_h / qcoil;
        rout  = omega * lout_h / qcoil;
        cout  = 1.0 / (omega * (omega * lout_h - xexcess_ohm));
        conductance = (mode == ON) ? 1.0 / resistance : (mode == CLAMP) ? 1.0 / rrev_ohm : 0.0;
        offset      = (mode == CLAMP) ? vrev_v / rrev_ohm : 0.0;
        conductance += loss;
        offset      -= loss * supply;
        if (mode != OFF)
            csw += clow_f;
        for (int index = 0; index < 25; index++)
            generator[index] = 0.0;
        generator[0]  = -rfeed / lfeed_h;
        generator[1]  = -1.0 / lfeed_h;
        generator[4]  = supply / lfeed_h;
        generator[5]  = 1.0 / csw;
        generator[6]  = -conductance / csw;
        generator[7]  = -1.0 / csw;
        generator[9]  = -offset / csw;
        generator[11] = 1.0 / lout_h;
        generator[12] = -(rout + rload_ohm) / lout_h;
        generator[13] = -1.0 / lout_h;
        generator[17] = 1.0 / cout;
        for (int index = 0; index < 25; index++)
            generator[index] *= length;
        step_time[slot] = length;
        exponential(slot);
    endfunction

    // ---------------------------------------------------------------- one period
    // The period starts at turn-on: STEPS equal steps, of which the one where
    // the switch turns off is split at the exact duty.
    real state    [0:3];
    real next     [0:3];
    real other    [0:3];
    real jacobian [0:15];
    real product4 [0:15];
    real blended  [0:15];
    real sum_load;
    real sum_feed;
    int  on_steps;
    int  window_steps;

    // next = E state, and with track, product4 = E jacobian.
    function automatic void apply(input int slot, input bit track);
        int base;
        base = 25 * slot;
        next[0] = steps[base+4]  + steps[base]    * state[0] + steps[base+1]  * state[1] +
                  steps[base+2]  * state[2] + steps[base+3]  * state[3];
        next[1] = steps[base+9]  + steps[base+5]  * state[0] + steps[base+6]  * state[1] +
                  steps[base+7]  * state[2] + steps[base+8]  * state[3];
        next[2] = steps[base+14] + steps[base+10] * state[0] + steps[base+11] * state[1] +
                  steps[base+12] * state[2] + steps[base+13] * state[3];
        next[3] = steps[base+19] + steps[base+15] * state[0] + steps[base+16] * state[1] +
                  steps[base+17] * state[2] + steps[base+18] * state[3];
        if (track)
            for (int c = 0; c < 4; c++) begin
                product4[c]    = steps[base]    * jacobian[c] + steps[base+1]  * jacobian[4+c] +
                                 steps[base+2]  * jacobian[8+c] + steps[base+3]  * jacobian[12+c];
                product4[4+c]  = steps[base+5]  * jacobian[c] + steps[base+6]  * jacobian[4+c] +
                                 steps[base+7]  * jacobian[8+c] + steps[base+8]  * jacobian[12+c];
                product4[8+c]  = steps[base+10] * jacobian[c] + steps[base+11] * jacobian[4+c] +
                                 steps[base+12] * jacobian[8+c] + steps[base+13] * jacobian[12+c];
                product4[12+c] = steps[base+15] * jacobian[c] + steps[base+16] * jacobian[4+c] +
                                 steps[base+17] * jacobian[8+c] + steps[base+18] * jacobian[12+c];
            end
    endfunction

    function automatic int mode_at(input real volts);
        return (volts < -vrev_v) ? CLAMP : (volts < vlow_v) ? LOW : OFF;
    endfunction

    // An off step that ends in another mode than it began is a blend of the
    // two modes' steps, weighted by where SW crosses the boundary, to avoid a
    // whole step's error in Von at every crossing.
    function automatic void advance(input int group, input int mode, input bit track);
        real volts_before;
        real boundary;
        real share;
        int  ending;
        volts_before = state[1];
        apply(group + mode, track);
        ending = (mode == ON) ? ON : mode_at(next[1]);
        if (ending != mode) begin
            boundary = (mode == CLAMP || ending == CLAMP) ? -vrev_v : vlow_v;
            share = (boundary - volts_before) / (next[1] - volts_before);
            for (int r = 0; r < 4; r++)
                other[r] = next[r];
            for (int index = 0; index < 16; index++)
                blended[index] = product4[index];
            apply(group + ending, track);
            for (int r = 0; r < 4; r++)
                next[r] = share * other[r] + (1.0 - share) * next[r];
            if (track)
                for (int index = 0; index < 16; index++)
                    product4[index] = share * blended[index] + (1.0 - share) * product4[index];
        end
        if (track)
            for (int index = 0; index < 16; index++)
                jacobian[index] = product4[index];
        sum_load += 0.5 * step_time[group + mode] * (state[2] * state[2] + next[2] * next[2]);
        sum_feed += 0.5 * step_time[group + mode] * (state[0] + next[0]);
        for (int r = 0; r < 4; r++)
            state[r] = next[r];
    endfunction

    function automatic void period(input bit track);
        sum_load = 0.0;
        sum_feed = 0.0;
        for (int index = 0; index < 16; index++)
            jacobian[index] = (index % 5 == 0) ? 1.0 : 0.0;
        for (int step = 0; step < on_steps; step++)
            if (step < WINDOWS * window_steps)
                advance(EARLY + step / window_steps, ON, track);
            else
                advance(FULL, ON, track);
        if (on_steps < STEPS) begin
            advance(HEAD, ON, track);
            advance(TAIL, mode_at(state[1]), track);
            for (int step = on_steps + 1; step < STEPS; step++)
                advance(FULL, mode_at(state[1]), track);
        end
    endfunction

    // ---------------------------------------------------------------- steady state
    // Newton on the period map: (I - J) d = F(x) - x, where J is the product of
    // the step matrices. Where SW never enters the low band or the clamp, the
    // map is affine and one step lands; otherwise three to five are usual.
    real matrix [0:19];
    real change;
    real size;

    function automatic bit newton_step();
        real start [0:3];
        real pivot;
        real factor;
        real swap;
        int  best;
        for (int r = 0; r < 4; r++)
            start[r] = state[r];
        period(1'b1);
        for (int r = 0; r < 4; r++) begin
            for (int c = 0; c < 4; c++)
                matrix[5*r+c] = ((r == c) ? 1.0 : 0.0) - jacobian[4*r+c];
            matrix[5*r+4] = state[r] - start[r];
        end

        // elimination with partial pivoting
        for (int c = 0; c < 4; c++) begin
            best = c;
            for (int r = c + 1; r < 4; r++)
                if ((matrix[5*r+c] < 0 ? -matrix[5*r+c] : matrix[5*r+c]) >
                    (matrix[5*best+c] < 0 ? -matrix[5*best+c] : matrix[5*best+c]))
                    best = r;
            if (matrix[5*best+c] == 0.0)
                return 1'b0;
            if (best != c)
                for (int k = 0; k < 5; k++) begin
                    swap = matrix[5*c+k];
                    matrix[5*c+k] = matrix[5*best+k];
                    matrix[5*best+k] = swap;
                end
            pivot = matrix[5*c+c];
            for (int r = 0; r < 4; r++)
                if (r != c) begin
                    factor = matrix[5*r+c] / pivot;
                    for (int k = c; k < 5; k++)
                        matrix[5*r+k] -= factor * matrix[5*c+k];
                end
        end
        change = 0.0;
        size = 1e-6;
        for (int r = 0; r < 4; r++) begin
            state[r] = start[r] + matrix[5*r+4] / matrix[5*r+r];
            change += (matrix[5*r+4] / matrix[5*r+r]) ** 2;
            size += state[r] ** 2;
        end
        return 1'b1;
    endfunction

    function automatic void settle(input int bank_code, input real on_share, input real supply);
        real csw;
        real split;
        real step;
        int  iteration;
        csw  = csw_f[bank_code];
        step = 1.0 / (fcarrier_hz * STEPS);
        if (on_share < 0.0)
            on_share = 0.0;
        if (on_share > 1.0)
            on_share = 1.0;
        on_steps = $rtoi(on_share * STEPS);
        split = on_share * STEPS - on_steps;

        // The early windows are whole steps, and the step that ends the
        // on-time takes the resistance of the window it falls in.
        window_steps = $rtoi(ron_window_s / step + 0.5);
        if (window_steps < 1)
            window_steps = 1;
        if (ron_window_s == 0.0)
            window_steps = 0;
        for (int mode = 0; mode < MODES; mode++) begin
            build_step(FULL + mode, mode, csw, gsw_s[bank_code], supply, step, ron_ohm);
            build_step(HEAD + mode, mode, csw, gsw_s[bank_code], supply, split * step,
                       (on_steps < WINDOWS * window_steps) ? ron_early_ohm[on_steps / window_steps] : ron_ohm);
            build_step(TAIL + mode, mode, csw, gsw_s[bank_code], supply, (1.0 - split) * step, ron_ohm);
        end
        if (window_steps > 0)
            for (int window = 0; window < WINDOWS; window++)
                build_step(EARLY + window, ON, csw, gsw_s[bank_code], supply, step, ron_early_ohm[window]);

        state[0] = 0.0;
        state[1] = supply;
        state[2] = 0.0;
        state[3] = 0.0;
        change = 1.0;
        size = 1e-6;
        for (iteration = 0; iteration < 40 && change > 1e-24 * size; iteration++)
            if (!newton_step())
                break;

        // A mode boundary that keeps Newton from converging is settled by plain periods.
        if (change > 1e-12 * size)
            repeat (400)
                period(1'b0);

        von_v = state[1];
        period(1'b0);
        pout_w = rload_ohm * sum_load * fcarrier_hz;
        pdc_w  = supply * sum_feed * fcarrier_hz;
    endfunction

    // ---------------------------------------------------------------- outputs
    always @(code, duty, vpa, loaded, revision)
        if (loaded && !$isunknown(code))
            settle(code, duty, vpa);

    // Benches that sweep the load change it here; the outputs follow at once.
    task automatic set_load(input real resistance, input real reactance);
        rload_ohm   = resistance;
        xexcess_ohm = reactance;
        revision++;
    endtask

endmodule
