// ALFIS channel model
`timescale 1ns / 1ps

module alfis_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] t0_clocks,
    input  logic [3:0] trim,
    input  real        ccd_in,
    output real        out,
    output logic       ccd_reset,
    output logic       transfer,
    output logic       adc_strobe
);

    logic restore, clamp, integrate, hold;

    phase_gen generator (
        .clk       (clk),
        .rst_n     (rst_n),
        .t0_clocks (t0_clocks),
        .restore   (restore),
        .clamp     (clamp),
        .integrate (integrate),
        .hold      (hold),
        .ccd_reset (ccd_reset),
        .transfer  (transfer),
        .adc_strobe(adc_strobe)
    );

    // parameters
    localparam int KEYS = 19;
    localparam int TERMS = 9;
    localparam int LEVELS = 16;
    string names [KEYS] = '{
        "vref", "cin_cf", "preamp_error", "edge_ns", "share", "buffer_gain", "hold_gain",
        "out_offset", "inl_full_scale", "noise_lambda", "noise_tau0_ns", "noise_restore",
        "noise_clamp", "noise_co_reset", "noise_integrate", "noise_filter", "noise_sample",
        "noise_hold", "noise_reference"
    };
    localparam int FLICKER = KEYS;

    real value [KEYS + 1];
    bit  seen [KEYS + 1];
    // tables of one value a trim code, and the input-referred bow a level
    localparam int TAU0 = 0, TD = 1, WINDOW = 2, INL = 3;
    string prefixes [4] = '{"tau0_ns_", "td_ns_", "window_gain_", "inl_"};
    real tables [4][16];
    bit  table_seen [4][16];

    real vref, cin_cf, preamp_error, edge_ns, share;
    real buffer_gain, hold_gain, out_offset, inl_full_scale, noise_lambda, noise_tau0_ns;
    real noise_rms [TERMS];

    int noise_on = 0;
    integer seed = 1;

    // find a key, or return -1
    function automatic int key_index(input string name);
        if (name == "noise_flicker") return FLICKER;
        for (int index = 0; index < KEYS; index++)
            if (names[index] == name) return index;
        return -1;
    endfunction

    // take the index of a key PREFIX_N with N from 0 to 15, or return -1
    function automatic int indexed_key(input string name, input string prefix);
        string suffix;
        int index;
        if (name.len() <= prefix.len() || name.substr(0, prefix.len() - 1) != prefix) return -1;
        suffix = name.substr(prefix.len(), name.len() - 1);
        if ($sscanf(suffix, "%d", index) != 1) return -1;
        if (index < 0 || index > 15 || suffix != $sformatf("%0d", index)) return -1;
        return index;
    endfunction

    function automatic int tau0_count();
        int count = 0;
        for (int code = 0; code < 16; code++) count += table_seen[TAU0][code];
        return count;
    endfunction

    task automatic read_parameters();
        string path, line, name, rest;
        real number;
        int handle, fields, index, code, line_number;

        if (!$value$plusargs("model_parameters=%s", path))
            $fatal(1, "alfis_model: no +model_parameters=PATH given");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "alfis_model: cannot read parameter file %s", path);

        line_number = 0;
        while ($fgets(line, handle) > 0) begin
            line_number++;
            name = "";
            rest = "";

            // skip blank and comment lines
            if ($sscanf(line, "%s", name) != 1) continue;
            if (name.substr(0, 0) == "#") continue;

            fields = $sscanf(line, "%s %f%s", name, number, rest);
            if (fields != 2)
                $fatal(1, "alfis_model: %s line %0d: value of %s is not a number", path,
                       line_number, name);

            code = -1;
            for (int kind = 0; kind < 4 && code < 0; kind++) begin
                code = indexed_key(name, prefixes[kind]);
                if (code >= 0) begin
                    if (table_seen[kind][code])
                        $fatal(1, "alfis_model: %s line %0d: %s given twice", path, line_number, name);
                    table_seen[kind][code] = 1'b1;
                    tables[kind][code] = number;
                end
            end
            if (code >= 0) continue;

            index = key_index(name);
            if (index < 0)
                $fatal(1, "alfis_model: %s line %0d: unknown key %s", path, line_number, name);
            if (seen[index])
                $fatal(1, "alfis_model: %s line %0d: %s given twice", path, line_number, name);
            seen[index] = 1'b1;
            value[index] = number;
        end
        $fclose(handle);

        // check that every key is there
        for (int index = 0; index < KEYS; index++)
            if (!seen[index]) $fatal(1, "alfis_model: %s has no %s", path, names[index]);
        if (!seen[FLICKER]) $fatal(1, "alfis_model: %s has no noise_flicker", path);
        if (!tau0_count()) $fatal(1, "alfis_model: %s has no tau0_ns_C entry", path);
        for (int level = 0; level < LEVELS; level++)
            if (!table_seen[INL][level]) $fatal(1, "alfis_model: %s has no inl_%0d", path, level);

        vref           = value[0];
        cin_cf         = value[1];
        preamp_error   = value[2];
        edge_ns        = value[3];
        share          = value[4];
        buffer_gain    = value[5];
        hold_gain      = value[6];
        out_offset     = value[7];
        inl_full_scale = value[8];
        noise_lambda   = value[9];
        noise_tau0_ns  = value[10];
        for (int term = 0; term < TERMS - 1; term++)
            noise_rms[term] = value[11 + term];
        noise_rms[TERMS - 1] = value[FLICKER];

        // every code needs its tau0, td and window gain
        if (edge_ns < 0.0) $fatal(1, "alfis_model: edge_ns %g is negative", edge_ns);
        for (int code = 0; code < 16; code++) begin
            if (table_seen[TAU0][code] != table_seen[TD][code] || table_seen[TAU0][code] != table_seen[WINDOW][code])
                $fatal(1, "alfis_model: %s gives only some of tau0_ns_%0d, td_ns_%0d and window_gain_%0d",
                       path, code, code, code);
            if (table_seen[TD][code] && tables[TD][code] < edge_ns / 2.0)
                $fatal(1, "alfis_model: td_ns_%0d %g is shorter than half of edge_ns %g", code,
                       tables[TD][code], edge_ns);
        end
        if (inl_full_scale <= 0.0)
            $fatal(1, "alfis_model: inl_full_scale %g is not positive", inl_full_scale);
        if (noise_tau0_ns <= 0.0)
            $fatal(1, "alfis_model: noise_tau0_ns %g is not positive", noise_tau0_ns);
    endtask

    // channel state, relative to vref
    real ccd_delayed;
    real ccd_restore = 0.0;
    real pre = 0.0;
    real d = 0.0;
    real y = 0.0;
    real tau0 = 1.0;
    real td_ns = 0.0;
    real window_gain = 1.0;
    realtime last_time = 0.0;
    realtime transfer_time = 0.0;
    bit transfer_seen = 1'b0;
    bit released = 1'b0;
    real cs_sampled = 0.0;
    real noise = 0.0;
    real noise_sigma = 0.0;
    real lambda_eff = 0.0;
    bit loaded = 1'b0;

    // Read the parameters after a zero delay, so that a testbench can write
    // its own parameter file at time 0 before the model opens it.
    initial begin
        #0;
        read_parameters();
        if ($value$plusargs("model_noise=%d", noise_on) == 0) noise_on = 0;
        if ($value$plusargs("model_seed=%d", seed) == 0) seed = 1;
        ccd_delayed = ccd_in;
        out = vref + out_offset;

        // delay the input by the lowest code's td until a clamp release
        for (int code = 15; code >= 0; code--)
            if (table_seen[TD][code]) td_ns = tables[TD][code];
        loaded = 1'b1;
    end

    // Delay the input, every change on its own. td counts from the start
    // of the CCD edge, so a linear edge of edge_ns is centred on it.
    always @(ccd_in)
        if (loaded) ccd_delayed <= #(td_ns - edge_ns / 2.0) ccd_in;

    // advance X - Y and Y to now
    task automatic advance();
        real step, decay;
        step = $realtime - last_time;
        last_time = $realtime;
        if (clamp || !released || step <= 0.0) return;
        decay = $exp(-step / tau0);
        y = y + share * window_gain * d * (1.0 - decay);
        d = d * decay;
    endtask

    // Input-referred bow of the channel at a video step, from its 16 levels,
    // taken on beyond them along the end segments
    function automatic real bow(input real video);
        real position, fraction;
        int low;
        position = video / inl_full_scale * (LEVELS - 1);
        low = position <= 0.0 ? 0 : position >= LEVELS - 1 ? LEVELS - 2 : int'($floor(position));
        fraction = position - low;
        return inl_full_scale * (tables[INL][low] + (tables[INL][low + 1] - tables[INL][low]) * fraction);
    endfunction

    // preamplifier output and its step into X
    task automatic update_pre();
        real video, next, delta;
        video = ccd_restore - ccd_delayed;
        next = restore ? 0.0 : cin_cf * (1.0 - preamp_error) * (video + bow(video));
        delta = next - pre;
        pre = next;
        advance();
        if (!clamp && released) d = d + delta;
    endtask

    always @(ccd_delayed) if (loaded) update_pre();
    always @(posedge restore) if (loaded) update_pre();

    // keep the restored input level
    always @(negedge restore) begin
        ccd_restore = ccd_delayed;
        if (loaded) update_pre();
    end

    // clamp X and reset Co
    always @(posedge clamp) begin
        advance();
        d = 0.0;
        y = 0.0;
    end

    // release both and take tau0 of the present trim code
    always @(negedge clamp) begin
        if (loaded) begin
            if ($isunknown(trim))
                $fatal(1, "alfis_model: trim code is unknown as the clamp opens");
            if (!table_seen[TAU0][trim])
                $fatal(1, "alfis_model: no tau0_ns_%0d for trim code %0d", trim, trim);
            tau0 = tables[TAU0][trim];
            td_ns = tables[TD][trim];
            window_gain = tables[WINDOW][trim];
            if (tau0 <= 0.0)
                $fatal(1, "alfis_model: tau0_ns_%0d is %g, not positive", trim, tau0);
            d = 0.0;
            y = 0.0;
            last_time = $realtime;
            released = 1'b1;
        end
    end

    always @(posedge transfer) begin
        transfer_time = $realtime;
        transfer_seen = 1'b1;
    end

    // Scale of a noise term's rms at lambda and tau0. Restore and clamp
    // steps pass like the signal, and Co's reset decays towards its charge
    // share. The variance of white noise ahead of the filter goes as
    // (1 - exp(-2 lambda))/tau0, while the filter's own resistor charges Co
    // towards kT/C whatever tau0 is. Terms after the filter stay fixed.
    function automatic real noise_law(input int term, input real lambda, input real tau);
        case (term)
            0, 1: return 1.0 - $exp(-lambda);
            2: return $exp(-lambda) + (1.0 - share) * (1.0 - $exp(-lambda));
            3: return $sqrt((1.0 - $exp(-2.0 * lambda)) / tau);
            4: return $sqrt(1.0 - $exp(-2.0 * lambda));
            default: return 1.0;
        endcase
    endfunction

    // standard normal draw, to 1e-6
    function automatic real normal();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // sample the buffer at the end of tracking
    always @(negedge integrate) begin
        if (loaded && released) begin
            real u;
            advance();
            u = y;
            cs_sampled = buffer_gain * u;
            lambda_eff = transfer_seen ? ($realtime - transfer_time - td_ns) / tau0 : 0.0;
            noise = 0.0;
            noise_sigma = 0.0;
            for (int term = 0; term < TERMS; term++) begin
                real reference_law, scaled, draw;
                reference_law = noise_law(term, noise_lambda, noise_tau0_ns);
                draw = noise_on == 1 ? normal() : 0.0;
                if (noise_rms[term] != 0.0) begin
                    if (reference_law == 0.0)
                        $fatal(1, "alfis_model: noise term %0d vanishes at noise_lambda %g", term, noise_lambda);
                    scaled = noise_rms[term] * noise_law(term, lambda_eff, tau0) / reference_law;
                    noise_sigma += scaled ** 2;
                    noise += scaled * draw;
                end
            end
            noise_sigma = $sqrt(noise_sigma);
        end
    end

    // hold the sample
    always @(posedge hold)
        if (loaded) out = vref + out_offset + hold_gain * cs_sampled + noise;

endmodule
