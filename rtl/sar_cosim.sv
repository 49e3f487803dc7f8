// ----------------------------------------------------------------------------
// sar_cosim.sv  one-vector wrapper of sar_logic for d_cosim
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module sar_cosim (
    input  logic [3:0]  inputs,
    output logic [31:0] outputs
);

    logic [9:0] code;
    logic       ready;
    logic [8:0] up;
    logic [8:0] dn;
    logic       sample;
    logic       comp_clk;
    logic       plate_clamp;

    // inputs: clk start pd comp
    sar_logic logic_core (
        .clk         (inputs[3]),
        .start       (inputs[2]),
        .pd          (inputs[1]),
        .comp        (inputs[0]),
        .code        (code),
        .ready       (ready),
        .up          (up),
        .dn          (dn),
        .sample      (sample),
        .comp_clk    (comp_clk),
        .pd_analog   (),
        .plate_clamp (plate_clamp)
    );

    // outputs: code[9:0] ready up[8:0] dn[8:0] sample comp_clk plate_clamp
    // ngspice's Icarus interface passes at most 32 output bits: with 33 the
    // simulation hung at time zero. pd_analog is PD itself, so the top takes
    // the analog blocks' power-down from the PD pin through its own buffer.
    assign outputs = {code, ready, up, dn, sample, comp_clk, plate_clamp};

endmodule
