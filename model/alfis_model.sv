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
    localparam int KEYS = 20;
    string names [KEYS] = '{
        "vref", "cin_cf", "preamp_error", "preamp_k2", "preamp_k3", "td_ns", "share",
        "buffer_gain", "buffer_k2", "buffer_k3", "hold_gain", "out_offset", "noise_lambda",
        "noise_restore", "noise_clamp", "noise_co_reset", "noise_integrate", "noise_sample",
        "noise_hold", "noise_reference"
    };
    localparam int FLICKER = KEYS;

    real value [KEYS + 1];
    bit  seen [KEYS + 1];
    real tau0_table [16];
    bit  tau0_seen [16];

    real vref, cin_cf, preamp_error, preamp_k2, preamp_k3, td_ns, share;
    real buffer_gain, buffer_k2, buffer_k3, hold_gain, out_offset, noise_lambda;
    real noise_rms [8];

    int noise_on = 0;
    integer seed = 1;

    // find a key, or return -1
    function automatic int key_index(input string name);
        if (name == "noise_flicker") return FLICKER;
        for (int index = 0; index < KEYS; index++)
            if (names[index] == name) return index;
        return -1;
    endfunction

    // take the code of a tau0_ns_C key, or return -1
    function automatic int tau0_code(input string name);
        string suffix;
        int code;
        if (name.len() < 9 || name.substr(0, 7) != "tau0_ns_") return -1;
        suffix = name.substr(8, name.len() - 1);
        if ($sscanf(suffix, "%d", code) != 1) return -1;
        if (code < 0 || code > 15 || suffix != $sformatf("%0d", code)) return -1;
        return code;
    endfunction

    function automatic int tau0_count();
        int count = 0;
        foreach (tau0_seen[code]) count += tau0_seen[code];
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

            code = tau0_code(name);
            if (code >= 0) begin
                if (tau0_seen[code])
                    $fatal(1, "alfis_model: %s line %0d: %s given twice", path, line_number, name);
                tau0_seen[code] = 1'b1;
                tau0_table[code] = number;
                continue;
            end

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

        vref         = value[0];
        cin_cf       = value[1];
        preamp_error = value[2];
        preamp_k2    = value[3];
        preamp_k3    = value[4];
        td_ns        = value[5];
        share        = value[6];
        buffer_gain  = value[7];
        buffer_k2    = value[8];
        buffer_k3    = value[9];
        hold_gain    = value[10];
        out_offset   = value[11];
        noise_lambda = value[12];
        for (int term = 0; term < 7; term++)
            noise_rms[term] = value[13 + term];
        noise_rms[7] = value[FLICKER];

        if (td_ns < 0.0) $fatal(1, "alfis_model: td_ns %g is negative", td_ns);
    endtask

    // channel state, relative to vref
    real ccd_delayed;
    real ccd_restore = 0.0;
    real pre = 0.0;
    real d = 0.0;
    real y = 0.0;
    real tau0 = 1.0;
    realtime last_time = 0.0;
    realtime transfer_time = 0.0;
    bit transfer_seen = 1'b0;
    bit released = 1'b0;
    real cs_sampled = 0.0;
    real noise = 0.0;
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
        loaded = 1'b1;
    end

    // delay the input, every change on its own
    always @(ccd_in)
        if (loaded) ccd_delayed <= #(td_ns) ccd_in;

    // advance X - Y and Y to now
    task automatic advance();
        real step, decay;
        step = $realtime - last_time;
        last_time = $realtime;
        if (clamp || !released || step <= 0.0) return;
        decay = $exp(-step / tau0);
        y = y + share * d * (1.0 - decay);
        d = d * decay;
    endtask

    // preamplifier output and its step into X
    task automatic update_pre();
        real v, next, delta;
        v = ccd_delayed - ccd_restore;
        next = restore ? 0.0 : -cin_cf * (1.0 - preamp_error) * (v + preamp_k2 * v ** 2 + preamp_k3 * v ** 3);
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
            if (!tau0_seen[trim])
                $fatal(1, "alfis_model: no tau0_ns_%0d for trim code %0d", trim, trim);
            tau0 = tau0_table[trim];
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

    // scale a noise term from noise_lambda to lambda
    function automatic real noise_law(input int term, input real lambda);
        case (term)
            0, 1: return 1.0 - $exp(-lambda);
            2: return $exp(-lambda) + (1.0 - share) * (1.0 - $exp(-lambda));
            3: return $sqrt(1.0 - $exp(-2.0 * lambda));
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
            cs_sampled = buffer_gain * (u + buffer_k2 * u ** 2 + buffer_k3 * u ** 3);
            lambda_eff = transfer_seen ? ($realtime - transfer_time - td_ns) / tau0 : 0.0;
            noise = 0.0;
            if (noise_on == 1)
                for (int term = 0; term < 8; term++) begin
                    real reference_law, draw;
                    reference_law = noise_law(term, noise_lambda);
                    draw = normal();
                    if (noise_rms[term] != 0.0) begin
                        if (reference_law == 0.0)
                            $fatal(1, "alfis_model: noise term %0d vanishes at noise_lambda %g", term, noise_lambda);
                        noise += noise_rms[term] * noise_law(term, lambda_eff) / reference_law * draw;
                    end
                end
        end
    end

    // hold the sample
    always @(posedge hold)
        if (loaded) out = vref + out_offset + hold_gain * cs_sampled + noise;

endmodule
