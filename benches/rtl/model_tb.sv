// Channel model pixel testbench
`timescale 1ns / 1ps

module model_tb;

    localparam realtime FIRST_PIXEL = 200.0;
    localparam realtime PIXEL = 200.0;
    localparam realtime RESET_LEVEL_DELAY = 18.0;
    localparam int MAX_PIXELS = 100000;

    logic       clk = 1'b1;
    logic       rst_n = 1'b0;
    logic [2:0] t0_clocks;
    logic [3:0] trim;
    real        ccd_in = 1.0;
    real        out;
    logic       ccd_reset, transfer, adc_strobe;

    alfis_model dut (.*);

    // rising edges at multiples of 25 ns
    always #12.5 clk = ~clk;

    real reset_levels [MAX_PIXELS];
    real video_levels [MAX_PIXELS];
    int count = 0;

    // read a whole-number plusarg within a range
    function automatic int code_plusarg(input string name, input int low, input int high);
        string text, rest;
        int code;
        if (!$value$plusargs({name, "=%s"}, text))
            $fatal(1, "model_tb: no +%s=N given", name);
        if ($sscanf(text, "%d%s", code, rest) != 1 || code < low || code > high)
            $fatal(1, "model_tb: +%s=%s is not a code from %0d to %0d", name, text, low, high);
        return code;
    endfunction

    task automatic read_pixels();
        string path, line, first, rest;
        real reset_level, video_level;
        int handle, line_number;

        if (!$value$plusargs("pixels=%s", path))
            $fatal(1, "model_tb: no +pixels=PATH given");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "model_tb: cannot read pixel file %s", path);

        line_number = 0;
        while ($fgets(line, handle) > 0) begin
            line_number++;

            // skip blank and comment lines
            if ($sscanf(line, "%s", first) != 1) continue;
            if (first.substr(0, 0) == "#") continue;

            rest = "";
            if ($sscanf(line, "%f %f%s", reset_level, video_level, rest) != 2)
                $fatal(1, "model_tb: %s line %0d is not two numbers", path, line_number);
            if (count == MAX_PIXELS)
                $fatal(1, "model_tb: %s has more than %0d pixels", path, MAX_PIXELS);
            reset_levels[count] = reset_level;
            video_levels[count] = video_level;
            count++;
        end
        $fclose(handle);
        if (count == 0)
            $fatal(1, "model_tb: %s holds no pixel", path);
    endtask

    // CCD source levels
    real reset_level = 0.0;
    real video_level = 0.0;
    real video_held = 0.0;
    real target;

    always @(posedge transfer) video_held = video_level;
    always @(posedge ccd_reset) video_held = 0.0;

    always @(reset_level or video_held or ccd_reset)
        target = 1.0 + reset_level + (ccd_reset === 1'b1 ? 0.1 : 0.0) - video_held;

    // Ramp ccd_in over 1 ns in ten steps, each in the middle of its tenth,
    // so the ramp's mean falls at 0.5 ns as for the spice source's 1 ns
    // edges. A new target restarts the ramp from the level reached.
    int ramp_id = 0;

    task automatic ramp(input real stop, input int id);
        real start;
        start = ccd_in;
        for (int step = 1; step <= 10; step++) begin
            if (step == 1) #0.05;
            else #0.1;
            if (id != ramp_id) return;
            ccd_in = start + (stop - start) * step / 10.0;
        end
    endtask

    always @(target) begin
        ramp_id++;
        fork
            ramp(target, ramp_id);
        join_none
    end

    // step the pixel levels
    initial begin
        t0_clocks = 3'(code_plusarg("t0_code", 0, 7));
        trim = 4'(code_plusarg("trim_code", 0, 15));
        read_pixels();

        #190 rst_n = 1'b1;
        #(FIRST_PIXEL - 190);
        for (int pixel = 0; ; pixel++) begin
            video_level = pixel < count ? video_levels[pixel] : 0.0;
            #(RESET_LEVEL_DELAY);
            if (pixel < count) reset_level = reset_levels[pixel];
            #(PIXEL - RESET_LEVEL_DELAY);
        end
    end

    // print the held sample of the pixel before this one
    always @(posedge adc_strobe) begin
        int pixel;
        pixel = $rtoi(($realtime - FIRST_PIXEL) / PIXEL) - 1;
        if (pixel >= 0 && pixel < count)
            $display("pixel %0d video %.9g sample %.9g reference %.9g lambda %.9g noise %.9g",
                     pixel, video_levels[pixel], out, dut.vref, dut.lambda_eff, dut.noise_sigma);
        if (pixel == count - 1) begin
            $display("pixels = %0d", count);
            $finish;
        end
    end

    // stop a run whose strobes never come
    initial begin
        #1;
        #(FIRST_PIXEL + (count + 3) * PIXEL);
        $fatal(1, "model_tb: no strobe for pixel %0d", count - 1);
    end

endmodule
