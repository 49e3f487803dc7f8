// ----------------------------------------------------------------------------
// sar_logic_tb.sv  EMCS sequence against an ideal charge model
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module sar_logic_tb;

    localparam real PERIOD = 35.714;
    localparam real LSB = 2.0 / 1024.0;

    logic       clk = 0;
    logic       start = 0;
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

    real held;
    real vin_list[] = '{0.3, -0.7, 0.4985, -0.0005, 0.0013, 0.9, -0.9, 1.2, -1.2, 0.12891, -0.64453};
    real vin = 0.0;
    int  passed = 0;
    int  failed = 0;

    sar_logic dut (.*);

    always #(PERIOD / 2) clk = !clk;

    // Ideal top plates
    // The differential residue is the held input less the DAC steps; pair k
    // up adds 2^k LSB, down subtracts it.
    function automatic real residue();
        real sum = held;
        for (int k = 0; k < 9; k++) begin
            if (up[k]) sum += (2.0 ** k) * LSB;
            if (dn[k]) sum -= (2.0 ** k) * LSB;
            if (up[k] && dn[k]) sum = 1.0e9;
        end
        return sum;
    endfunction

    always @(negedge sample) held = vin;

    always @(posedge comp_clk) #2 comp = residue() > 0.0;

    function automatic int ideal_code(real volts);
        int value = $floor(volts / LSB) + 512;
        if (value < 0) value = 0;
        if (value > 1023) value = 1023;
        return value;
    endfunction

    task automatic check(string what, logic condition);
        if (condition) passed++;
        else begin
            failed++;
            $display("FAIL %s at %0t", what, $time);
        end
    endtask

    task automatic convert(real volts);
        vin = volts;
        @(posedge ready);
        #1 check($sformatf("code %0d for %f V (expected %0d)", code, volts, ideal_code(volts)),
                 code == ideal_code(volts));
    endtask

    // Power-up with random register values
    // PD is high while the supply rises, so every register starts unknown
    // or random and must be cleared before release.
    task automatic scramble(int seed);
        void'($urandom(seed));
        dut.release_sync   = $urandom;
        dut.wake_count     = $urandom;
        dut.busy           = $urandom;
        dut.cycle          = $urandom;
        dut.track_end      = $urandom;
        dut.compare_window = $urandom;
        dut.decision       = $urandom;
        dut.up             = $urandom;
        dut.dn             = $urandom;
        dut.code           = $urandom;
        dut.ready          = $urandom;
    endtask

    // Stimulus
    initial begin
        scramble(11);
        #1 pd = 1;
        #1 check("registers cleared by PD", !ready && up == 0 && dn == 0 && !sample && !comp_clk && plate_clamp);
        #100 pd = 0;

        // START held across release is ignored for 26 cycles, while the
        // switches track and the clamp is off
        start = 1;
        repeat (20) @(posedge clk);
        check("tracking without a code during the wake count", sample && !plate_clamp && !ready && !comp_clk);
        start = 0;
        repeat (10) @(posedge clk);
        start = 1;

        foreach (vin_list[i]) convert(vin_list[i]);

        // idle with START low: the switches stay open so the boost
        // capacitors recharge, and READY holds the last code
        start = 0;
        repeat (40) @(posedge clk);
        check("switches open while idle", !sample && ready);
        start = 1;
        convert(-0.2507);

        // power-down in mid-conversion returns every pair to mid
        repeat (7) @(posedge clk);
        #3 pd = 1;
        #1 check("pairs at mid in power-down", up == 0 && dn == 0 && !sample && !comp_clk && !ready && plate_clamp);
        repeat (5) @(posedge clk);
        check("clock gated in power-down", dut.gated_clk == 0);
        pd = 0;
        convert(0.3);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    // Watchdog
    initial begin
        #200000 $display("FAIL time-out");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish;
    end

    // No pair both up and down
    always @(up or dn) if (!pd && (up & dn)) begin
        failed++;
        $display("FAIL pair driven both ways at %0t", $time);
    end

endmodule
