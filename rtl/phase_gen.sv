// Phase generator
`timescale 1ns / 1ps

module phase_gen (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] t0_clocks,
    output logic       restore,
    output logic       clamp,
    output logic       integrate,
    output logic       hold,
    output logic       ccd_reset,
    output logic       transfer,
    output logic       adc_strobe
);

    // A pixel is 8 clocks, or 16 half-clock steps, and each phase is high
    // over a window of steps. A phase with one edge on each clock edge is
    // gated from a rising-edge and a falling-edge register whose windows
    // overlap, so the two never switch together and the gate cannot glitch.

    logic [2:0] slot;
    logic [2:0] t0;
    logic [2:0] slot_next;
    logic [2:0] t0_next;

    // limit t0 to 1..4 clocks
    function automatic logic [2:0] held_t0(input logic [2:0] code);
        if (code == 3'd0)
            return 3'd1;
        else if (code > 3'd4)
            return 3'd4;
        else
            return code;
    endfunction

    // test whether half-clock step lies in [start, stop)
    function automatic logic in_window(input logic [4:0] step, input logic [4:0] start,
                                       input logic [4:0] stop);
        return (step >= start) && (step < stop);
    endfunction

    assign slot_next = slot + 3'd1;
    assign t0_next   = (slot == 3'd7) ? held_t0(t0_clocks) : t0;

    // Reset holds the preamplifier restored and the clamp closed, so every
    // analog node has a DC path before the first pixel.

    // count slots and take t0 at slot 0
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            slot <= 3'd7;
            t0   <= 3'd2;
        end else begin
            slot <= slot_next;
            t0   <= t0_next;
        end
    end

    // rising-edge phases, for the step that starts at the next rising edge
    logic [4:0] rise_step;
    logic [4:0] rise_t0x2;
    logic       integrate_rise, transfer_rise, strobe_rise, reset_rise;

    assign rise_step = {1'b0, slot_next, 1'b0};
    assign rise_t0x2 = {1'b0, t0_next, 1'b0};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integrate_rise <= 1'b0;
            transfer_rise  <= 1'b0;
            strobe_rise    <= 1'b0;
            reset_rise     <= 1'b0;
        end else begin
            integrate_rise <= in_window(rise_step, 5'd14 - rise_t0x2, 5'd16);
            transfer_rise  <= in_window(rise_step, 5'd16 - rise_t0x2, 5'd18 - rise_t0x2);
            strobe_rise    <= in_window(rise_step, 5'd12 - rise_t0x2, 5'd14 - rise_t0x2);
            reset_rise     <= in_window(rise_step, 5'd2, 5'd4);
        end
    end

    // falling-edge phases, for the step that starts at this falling edge
    logic [4:0] fall_step;
    logic [4:0] fall_t0x2;
    logic       restore_fall, reset_fall, hold_fall, clamp_fall, transfer_fall, strobe_fall;

    assign fall_step = {1'b0, slot, 1'b1};
    assign fall_t0x2 = {1'b0, t0, 1'b0};

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            restore_fall  <= 1'b1;
            reset_fall    <= 1'b0;
            hold_fall     <= 1'b0;
            clamp_fall    <= 1'b1;
            transfer_fall <= 1'b0;
            strobe_fall   <= 1'b0;
        end else begin
            restore_fall  <= in_window(fall_step, 5'd1, 5'd13 - fall_t0x2);
            reset_fall    <= in_window(fall_step, 5'd1, 5'd3);
            hold_fall     <= in_window(fall_step, 5'd1, 5'd13 - fall_t0x2);
            clamp_fall    <= in_window(fall_step, 5'd3, 5'd15 - fall_t0x2);
            transfer_fall <= in_window(fall_step, 5'd15 - fall_t0x2, 5'd17 - fall_t0x2);
            strobe_fall   <= in_window(fall_step, 5'd11 - fall_t0x2, 5'd13 - fall_t0x2);
        end
    end

    // combine the two edges
    assign restore    = restore_fall;
    assign ccd_reset  = reset_fall & ~reset_rise;
    assign hold       = hold_fall;
    assign integrate  = integrate_rise;
    assign clamp      = clamp_fall;
    assign transfer   = transfer_rise & transfer_fall;
    assign adc_strobe = strobe_rise & strobe_fall;

endmodule
