// ----------------------------------------------------------------------------
// reset_test.sv  unknown outputs of the logic after power-up
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_test;

    localparam real PERIOD      = 35.714;
    localparam int  DOWN_CYCLES = 4;
    localparam int  RUN_CYCLES  = 26 + 5 * 14 + 4;
    localparam int  SHOWN       = 10;

    logic       clk = 0;
    logic       start;
    logic       pd;
    logic       comp;
    logic [9:0] code;
    logic       ready;
    logic [8:0] up;
    logic [8:0] dn;
    logic       sample;
    logic       comp_clk;
    logic       pd_analog;
    logic       plate_clamp;

    sar_logic dut (.*);

    always #(PERIOD / 2) clk = !clk;

    // Comparator
    // Unknown until its first decision, then a fixed pseudo-random sequence.
    int seed = 1;

    always @(posedge comp_clk) comp <= #2 ($random(seed) & 1);

    // ------------------------------------------------------------------------
    // Reading
    // ------------------------------------------------------------------------
    int unknown = 0;
    bit reading = 0;

    task automatic read(string name, logic [9:0] value, int width, string edge_name);
        for (int i = 0; i < width; i++)
            if ($isunknown(value[i])) begin
                unknown++;
                if (unknown <= SHOWN)
                    $display("unknown %s[%0d] = %b after the %s edge at %0.1f ns",
                             name, i, value[i], edge_name, $realtime);
            end
    endtask

    task automatic read_outputs(string edge_name);
        read("code", code, 10, edge_name);
        read("ready", ready, 1, edge_name);
        read("up", up, 9, edge_name);
        read("dn", dn, 9, edge_name);
        read("sample", sample, 1, edge_name);
        read("comp_clk", comp_clk, 1, edge_name);
        read("pd_analog", pd_analog, 1, edge_name);
        read("plate_clamp", plate_clamp, 1, edge_name);
    endtask

    // 1 ns after each edge, once the edge's updates are done
    always @(posedge clk) if (reading) #1 read_outputs("rising");
    always @(negedge clk) if (reading) #1 read_outputs("falling");

    // ------------------------------------------------------------------------
    // Power-up, release and conversions
    // ------------------------------------------------------------------------
    // Every register starts as X. START is driven only shortly before the
    // release and then held, so the logic wakes and converts back to back.
    initial begin
        pd = 1;
        #1 reading = 1;
        repeat (DOWN_CYCLES) @(posedge clk);
        @(negedge clk) #(PERIOD / 8) start = 1;
        @(negedge clk) #(PERIOD / 8) pd = 0;
        repeat (RUN_CYCLES) @(posedge clk);
        #2 $display("unknown outputs: %0d", unknown);
        $finish;
    end

endmodule
