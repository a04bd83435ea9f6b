// Phase generator reset test
`timescale 1ns / 1ps

module phase_reset_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [2:0] t0_clocks = 3'd2;
    logic       restore, clamp, integrate, hold, ccd_reset, transfer, adc_strobe;
    int unknown = 0;
    int looks = 0;

    phase_gen dut (.*);

    always #12.5 clk = ~clk;

    // count outputs that are X or Z
    task automatic look();
        logic [6:0] phases;
        phases = {adc_strobe, transfer, ccd_reset, hold, integrate, clamp, restore};
        looks++;
        for (int index = 0; index < 7; index++)
            if (phases[index] === 1'bx || phases[index] === 1'bz)
                unknown++;
    endtask

    initial begin
        // assert reset from an unknown level before any clock edge
        rst_n = 1'bx;
        #1 rst_n = 1'b0;
        #1 look();
        repeat (4) @(negedge clk) look();
        #3 rst_n = 1'b1;
        repeat (40) begin
            @(posedge clk) #1 look();
            @(negedge clk) #1 look();
        end
        // assert reset again mid-pixel
        #5 rst_n = 1'b0;
        #1 look();
        $display("looks = %0d", looks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
