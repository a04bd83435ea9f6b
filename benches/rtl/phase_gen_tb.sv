// Phase generator self-checking testbench
`timescale 1ns / 1ps

module phase_gen_tb;

    localparam real HALF = 12.5;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [2:0] t0_clocks = 3'd2;
    logic       restore, clamp, integrate, hold, ccd_reset, transfer, adc_strobe;

    phase_gen dut (.*);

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

    // compare every phase in the middle of each half-clock step
    task automatic compare(input int step);
        int n;
        logic [6:0] expected, actual;
        n = 2 * t0_model;
        expected = {window(step, 14 - n, 15 - n), window(step, 16 - n, 17 - n), window(step, 1, 2),
                    window(step, 1, 15 - n), window(step, 16 - n, 16), window(step, 4, 15 - n),
                    window(step, 1, 3)};
        actual = {adc_strobe, transfer, ccd_reset, hold, integrate, clamp, restore};
        checks++;
        if (actual !== expected) begin
            failures++;
            if (failures <= 20)
                $display("FAIL t=%0.1f step %0d t0 %0d: phases %b, expected %b", $realtime, step, t0_model,
                         actual, expected);
        end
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

    // switch phases that must never be high together, and their gaps
    realtime last_fall [7];
    realtime last_rise [7];
    logic [6:0] previous = '0;
    int pairs [6][2] = '{'{2, 3}, '{2, 0}, '{2, 1}, '{1, 5}, '{0, 1}, '{4, 5}};

    always @(restore or clamp or integrate or hold or ccd_reset or transfer or adc_strobe) begin
        logic [6:0] now;
        now = {adc_strobe, transfer, ccd_reset, hold, integrate, clamp, restore};
        for (int bit_index = 0; bit_index < 7; bit_index++) begin
            if (now[bit_index] && !previous[bit_index]) last_rise[bit_index] = $realtime;
            if (!now[bit_index] && previous[bit_index]) last_fall[bit_index] = $realtime;
        end
        if (pixels >= 2) foreach (pairs[k]) begin
            int a, b;
            a = pairs[k][0];
            b = pairs[k][1];
            if (now[a] && now[b]) begin
                failures++;
                $display("FAIL t=%0.1f phases %0d and %0d overlap", $realtime, a, b);
            end
            if (now[a] && !previous[a] && $realtime - last_fall[b] < HALF - 0.001 && last_fall[b] > 0) begin
                failures++;
                $display("FAIL t=%0.1f phase %0d rises %0.1f ns after %0d falls", $realtime, a,
                         $realtime - last_fall[b], b);
            end
            if (now[b] && !previous[b] && $realtime - last_fall[a] < HALF - 0.001 && last_fall[a] > 0) begin
                failures++;
                $display("FAIL t=%0.1f phase %0d rises %0.1f ns after %0d falls", $realtime, b,
                         $realtime - last_fall[a], a);
            end
        end
        previous = now;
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

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
