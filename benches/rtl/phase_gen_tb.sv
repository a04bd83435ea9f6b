// Phase generator self-checking testbench around the channel model
`timescale 1ns / 1ps

module phase_gen_tb;

    localparam real HALF = 12.5;
    localparam real SLACK = 0.001;

    // ideal channel
    localparam real VREF = 0.9;
    localparam real CIN_CF = 2.0;
    localparam real SHARE = 0.9;
    localparam real TD_NS = 5.0;
    localparam real TAU0_NS = 40.0;
    localparam int TRIM_CODE = 8;
    localparam real SAMPLE_TOLERANCE = 1e-6;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [2:0] t0_clocks = 3'd2;
    logic [3:0] trim = 4'(TRIM_CODE);
    real        ccd_in = 1.0;
    real        out;
    logic       restore, clamp, integrate, hold, ccd_reset, transfer, adc_strobe;

    alfis_model dut (.*);

    assign restore   = dut.generator.restore;
    assign clamp     = dut.generator.clamp;
    assign integrate = dut.generator.integrate;
    assign hold      = dut.generator.hold;

    // Write the model's parameter file before any delay, because the model
    // opens it after a zero delay at time 0.
    initial begin
        string path;
        int handle;
        if (!$value$plusargs("model_parameters=%s", path))
            $fatal(1, "phase_gen_tb: no +model_parameters=PATH given");
        handle = $fopen(path, "w");
        if (handle == 0)
            $fatal(1, "phase_gen_tb: cannot write %s", path);
        $fwrite(handle, "# Ideal channel\n");
        $fwrite(handle, "vref %g\ncin_cf %g\nshare %g\npreamp_error 0\nedge_ns 0\n", VREF, CIN_CF, SHARE);
        $fwrite(handle, "tau0_ns_%0d %g\ntd_ns_%0d %g\nwindow_gain_%0d 1\n", TRIM_CODE, TAU0_NS,
                TRIM_CODE, TD_NS, TRIM_CODE);
        $fwrite(handle, "buffer_gain 1\nhold_gain 1\nout_offset 0\ninl_full_scale 0.4\n");
        for (int level = 0; level < 16; level++)
            $fwrite(handle, "inl_%0d 0\n", level);
        $fwrite(handle, "noise_lambda 1\nnoise_tau0_ns %g\nnoise_restore 0\nnoise_clamp 0\n", TAU0_NS);
        $fwrite(handle, "noise_co_reset 0\nnoise_integrate 0\nnoise_filter 0\nnoise_sample 0\n");
        $fwrite(handle, "noise_hold 0\nnoise_reference 0\nnoise_flicker 0\n");
        $fclose(handle);
    end

    always #(HALF) clk = ~clk;

    int failures = 0;
    int checks = 0;

    // reference model: slot count and the t0 taken at slot 0
    int slot_model = -1;
    int t0_model = 2;
    int pixels = 0;

    function automatic int held(input int code);
        if (code == 0) return 1;
        if (code > 4) return 4;
        return code;
    endfunction

    always @(posedge clk) begin
        if (rst_n) begin
            slot_model = (slot_model + 1) % 8;
            if (slot_model == 0) begin
                t0_model = held(t0_clocks);
                pixels++;
            end
        end
    end

    function automatic logic window(input int step, input int start, input int stop);
        return step >= start && step < stop;
    endfunction

    task automatic fail(input string message);
        failures++;
        if (failures <= 20)
            $display("FAIL t=%0.1f t0 %0d: %s", $realtime, t0_model, message);
    endtask

    // compare every phase in the middle of each half-clock step
    task automatic compare(input int step);
        int n;
        logic [6:0] expected, actual;
        n = 2 * t0_model;
        expected = {window(step, 12 - n, 13 - n), window(step, 16 - n, 17 - n), window(step, 1, 2),
                    window(step, 1, 13 - n), window(step, 14 - n, 16), window(step, 3, 15 - n),
                    window(step, 1, 13 - n)};
        actual = {adc_strobe, transfer, ccd_reset, hold, integrate, clamp, restore};
        checks++;
        if (actual !== expected)
            fail($sformatf("step %0d: phases %b, expected %b", step, actual, expected));
    endtask

    initial begin
        #(HALF / 2);
        forever begin
            #(HALF);
            // the first pixel still carries the reset state
            if (pixels >= 2)
                compare(2 * slot_model + (clk ? 0 : 1));
        end
    end

    // Phase indices: 0 restore, 1 clamp, 2 integrate, 3 hold, 4 ccd_reset,
    // 5 transfer, 6 adc_strobe. These pairs must never be high together and
    // must keep a half-clock gap; the others overlap by design.
    int apart [11][2] = '{'{0, 2}, '{0, 5}, '{1, 4}, '{1, 5}, '{2, 3}, '{2, 4}, '{2, 6},
                          '{3, 5}, '{4, 5}, '{4, 6}, '{5, 6}};
    realtime last_fall [7];
    realtime last_rise [7];
    logic [6:0] previous = '0;

    always @(restore or clamp or integrate or hold or ccd_reset or transfer or adc_strobe) begin
        logic [6:0] now;
        now = {adc_strobe, transfer, ccd_reset, hold, integrate, clamp, restore};
        for (int index = 0; index < 7; index++) begin
            if (now[index] && !previous[index]) last_rise[index] = $realtime;
            if (!now[index] && previous[index]) last_fall[index] = $realtime;
        end
        if (pixels >= 2) begin
            // disjoint pairs and their gaps
            foreach (apart[k]) begin
                int a, b;
                a = apart[k][0];
                b = apart[k][1];
                checks++;
                if (now[a] && now[b])
                    fail($sformatf("phases %0d and %0d overlap", a, b));
                if (now[a] && !previous[a] && last_fall[b] > 0 && $realtime - last_fall[b] < HALF - SLACK)
                    fail($sformatf("phase %0d rises %0.1f ns after %0d falls", a, $realtime - last_fall[b], b));
                if (now[b] && !previous[b] && last_fall[a] > 0 && $realtime - last_fall[a] < HALF - SLACK)
                    fail($sformatf("phase %0d rises %0.1f ns after %0d falls", b, $realtime - last_fall[a], a));
            end

            // clamp runs alone for two steps after restore opens, and
            // tracking overlaps its last step
            if (previous[1] && !now[1]) begin
                checks += 2;
                if (!now[2] || $realtime - last_rise[2] > HALF + SLACK || $realtime - last_rise[2] < HALF - SLACK)
                    fail($sformatf("integrate rose %0.1f ns before clamp fell", $realtime - last_rise[2]));
                if (now[0] || $realtime - last_fall[0] > 2 * HALF + SLACK || $realtime - last_fall[0] < 2 * HALF - SLACK)
                    fail($sformatf("restore fell %0.1f ns before clamp", $realtime - last_fall[0]));
            end
            if (previous[0] && !now[0]) begin
                checks++;
                if (!now[1])
                    fail("restore fell outside the clamp");
            end
        end
        previous = now;
    end

    // CCD with ideal edges, unequal video levels
    real videos [7] = '{0.1, 0.4, 0.05, 0.3, 0.0, 0.25, 0.15};
    real resets [5] = '{0.0, 0.007, 0.003, 0.01, 0.005};
    int ccd_pixel = 0;
    real reset_level = 0.0;
    real video_level = 0.0;
    real video_held = 0.0;

    always @(posedge ccd_reset) begin
        video_held = 0.0;
        reset_level = resets[ccd_pixel % 5];
        video_level = videos[ccd_pixel % 7];
        ccd_pixel++;
    end

    always @(reset_level or video_held or ccd_reset)
        ccd_in = 1.0 + reset_level + (ccd_reset === 1'b1 ? 0.1 : 0.0) - video_held;

    // latch the video and expect its held sample
    real expected_sample;
    bit sampled = 1'b0;
    int sample_checks = 0;

    always @(posedge transfer) begin
        video_held = video_level;
        expected_sample = VREF + CIN_CF * SHARE * (1.0 - $exp(-(25.0 * t0_model - TD_NS) / TAU0_NS)) * video_held;
        sampled = 1'b1;
    end

    // compare the held sample with its closed form
    always @(posedge adc_strobe) begin
        if (pixels >= 2) begin
            checks++;
            sample_checks++;
            if (!sampled)
                fail("strobe with no transfer in the pixel before");
            else if (out - expected_sample > SAMPLE_TOLERANCE || expected_sample - out > SAMPLE_TOLERANCE)
                fail($sformatf("held sample %.9f V, expected %.9f V", out, expected_sample));
        end
        sampled = 1'b0;
    end

    initial begin
        // every t0 code for two pixels
        #(4 * HALF + 3) rst_n = 1'b1;
        for (int code = 0; code < 8; code++) begin
            t0_clocks = code[2:0];
            repeat (16) @(posedge clk);
        end

        // a change of t0 in every slot of a pixel
        for (int slot = 0; slot < 8; slot++) begin
            wait (slot_model == slot);
            #5 t0_clocks = (slot % 2) ? 3'd4 : 3'd1;
            repeat (16) @(posedge clk);
        end

        // held samples of every pixel but the first two and the last
        if (sample_checks < pixels - 3)
            fail($sformatf("only %0d held samples in %0d pixels", sample_checks, pixels));

        $display("checks = %0d", checks);
        $display("sample_checks = %0d", sample_checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
