// ----------------------------------------------------------------------------
// sar_logic.sv  EMCS sequencer, wake count and power-down control
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module sar_logic (
    input  logic       clk,
    input  logic       start,
    input  logic       pd,
    input  logic       comp,
    output logic [9:0] code,
    output logic       ready,
    output logic [8:0] up,
    output logic [8:0] dn,
    output logic       sample,
    output logic       comp_clk,
    output logic       pd_analog,
    output logic       plate_clamp
);

    localparam int LAST_CYCLE = 13;
    localparam int WAKE_CYCLES = 24;   // plus the two synchroniser edges: 26 in all

    logic       gated_clk;
    logic [1:0] release_sync;
    logic       reset_n;
    logic [4:0] wake_count;
    logic       awake;
    logic       busy;
    logic [3:0] cycle;
    logic       track;
    logic       track_end;
    logic       compare_window;
    logic [9:0] decision;
    logic [3:0] bit_index;

    // Clock gate
    // Nothing toggles in power-down, the synchroniser included.
    clock_gate gate (.clk(clk), .enable(!pd), .gated_clk(gated_clk));

    // Reset release
    always_ff @(posedge gated_clk or posedge pd)
        if (pd) release_sync <= 2'b00;
        else    release_sync <= {release_sync[0], 1'b1};

    assign reset_n     = release_sync[1];
    assign pd_analog   = pd;

    // The top plates are clamped to VSS from power-down until the reset is
    // released, when the switches start tracking: Vcm floats while down, and
    // a floating plate would follow it beyond a rail.
    assign plate_clamp = !reset_n;

    // Wake count
    always_ff @(posedge gated_clk or negedge reset_n)
        if (!reset_n)                       wake_count <= '0;
        else if (wake_count != WAKE_CYCLES) wake_count <= wake_count + 1'b1;

    assign awake = (wake_count == WAKE_CYCLES);

    // Cycle counter
    always_ff @(posedge gated_clk or negedge reset_n)
        if (!reset_n) begin
            busy  <= 1'b0;
            cycle <= '0;
        end else if ((!busy || cycle == LAST_CYCLE) && start && awake) begin
            busy  <= 1'b1;
            cycle <= '0;
        end else if (busy && cycle == LAST_CYCLE) begin
            busy  <= 1'b0;
        end else if (busy) begin
            cycle <= cycle + 1'b1;
        end

    // Sampling window
    // The switches open at the falling edge of cycle 2, half a cycle before
    // the first comparison, and stay open while idle so that the boost
    // capacitors recharge between conversions. They track through the wake
    // count, which holds the top plates at the input while Vcm settles.
    assign track = (busy && cycle <= 4'd2) || (reset_n && !awake);

    always_ff @(negedge gated_clk or negedge reset_n)
        if (!reset_n) track_end <= 1'b0;
        else          track_end <= busy && cycle == 4'd2;

    assign sample = track && !track_end;

    // Comparator clock
    always_ff @(negedge gated_clk or negedge reset_n)
        if (!reset_n) compare_window <= 1'b0;
        else          compare_window <= busy && cycle >= 4'd2 && cycle <= 4'd11;

    assign comp_clk = gated_clk && compare_window;

    // Decisions and EMCS moves
    assign bit_index = 4'd12 - cycle;

    // Pair k is up (P to VREF, N to VSS), down (P to VSS, N to VREF) or mid.
    // A decision that reverses the last one returns the last pair to mid and
    // moves the next pair the old way.
    always_ff @(negedge gated_clk or negedge reset_n)
        if (!reset_n) begin
            decision <= '0;
            up       <= '0;
            dn       <= '0;
        end else if (busy && cycle >= 4'd3 && cycle <= 4'd12) begin
            decision[bit_index] <= comp;
            if (bit_index == 4'd9) begin
                up[8] <= !comp;
                dn[8] <= comp;
            end else if (bit_index >= 4'd1) begin
                if (dn[bit_index] == comp) begin
                    up[bit_index - 1] <= !comp;
                    dn[bit_index - 1] <= comp;
                end else begin
                    up[bit_index]     <= 1'b0;
                    dn[bit_index]     <= 1'b0;
                    up[bit_index - 1] <= up[bit_index];
                    dn[bit_index - 1] <= dn[bit_index];
                end
            end
        end else if (busy && cycle == LAST_CYCLE) begin
            up <= '0;
            dn <= '0;
        end

    // Output register
    always_ff @(posedge gated_clk or negedge reset_n)
        if (!reset_n) begin
            code  <= '0;
            ready <= 1'b0;
        end else if (busy && cycle == 4'd12) begin
            code  <= decision;
            ready <= 1'b1;
        end else if ((!busy || cycle == LAST_CYCLE) && start && awake) begin
            ready <= 1'b0;
        end

endmodule
