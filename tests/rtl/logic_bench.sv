// ----------------------------------------------------------------------------
// logic_bench.sv  self-checking logic bench around the nominal model
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_bench;

    localparam real PERIOD        = 35.714;
    localparam real VICM          = 0.5;
    localparam real LSB           = 2.0 / 1024.0;
    localparam int  RELEASE_EDGES = 2;
    localparam int  WAKE_EDGES    = 26;
    localparam int  LAST_CYCLE    = 13;
    localparam int  CYCLE_LIMIT   = 3000;

    typedef enum logic [1:0] {MID, UP, DOWN} pair_state;

    logic       clk = 0;
    logic       start = 1;
    logic       pd;
    logic [9:0] code;
    logic       ready;
    logic [8:0] up;
    logic [8:0] dn;
    logic       sample;
    logic       comp_clk;
    logic       pd_analog;
    logic       plate_clamp;
    logic       comp;
    real        vin  = 0.0;
    real        vinp = VICM;
    real        vinn = VICM;

    sar_adc_model converter (.*);

    always #(PERIOD / 2) clk = !clk;

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    int checks   = 0;
    int failures = 0;
    int codes    = 0;

    task automatic check(bit passed, string what);
        checks++;
        if (!passed) begin
            failures++;
            $display("FAIL %0.1f ns: %s", $realtime, what);
        end
    endtask

    task automatic finish_run();
        $display("%0d codes converted", codes);
        $display("%0d checks, %0d failures", checks, failures);
        $finish;
    endtask

    function automatic int ideal_code(real volts);
        int value = $rtoi($floor(volts / LSB)) + 512;
        if (value < 0) value = 0;
        if (value > 1023) value = 1023;
        return value;
    endfunction

    task automatic set_input(real volts);
        vin  = volts;
        vinp = VICM + volts / 2.0;
        vinn = VICM - volts / 2.0;
    endtask

    // ------------------------------------------------------------------------
    // Expected state
    // ------------------------------------------------------------------------
    // The expected state follows the converter's timing and EMCS rule, not
    // the RTL. A START is taken at a rising edge once 26 edges have passed
    // since PD fell, while idle or in cycle 13, and the pairs move on the
    // falling edges from the comparator's decisions.
    int         edges         = 0;
    int         since_release = 0;
    int         cycle         = -1;
    bit         expect_ready  = 0;
    bit         clock_stopped = 0;
    bit         checking      = 0;
    pair_state  pair[9];
    logic [9:0] decisions;
    logic [9:0] shown_code;
    real        held_level;
    real        levels[$];
    int         started       = 0;
    int         checked       = 0;

    task automatic power_down_state();
        since_release = 0;
        cycle         = -1;
        expect_ready  = 0;
        foreach (pair[k]) pair[k] = MID;
    endtask

    // EMCS rule
    task automatic decide(int position, bit decision);
        pair_state wanted = decision ? DOWN : UP;
        decisions[position] = decision;
        if (position == 9)
            pair[8] = wanted;
        else if (position >= 1) begin
            if (pair[position] == wanted)
                pair[position - 1] = wanted;
            else begin
                pair[position - 1] = pair[position];
                pair[position]     = MID;
            end
        end
    endtask

    initial power_down_state();

    always @(posedge pd) power_down_state();

    always @(posedge clk) begin
        edges++;
        clock_stopped = (pd !== 1'b0);
        if (pd !== 1'b0)
            power_down_state();
        else begin
            if (start && since_release >= WAKE_EDGES && (cycle < 0 || cycle == LAST_CYCLE)) begin
                cycle        = 0;
                expect_ready = 0;
                started++;
                if (levels.size() > 0) set_input(levels.pop_front());
            end else if (cycle == LAST_CYCLE)
                cycle = -1;
            else if (cycle >= 0)
                cycle++;
            if (cycle == LAST_CYCLE) expect_ready = 1;
            if (since_release < WAKE_EDGES) since_release++;
        end
    end

    always @(negedge clk)
        if (pd === 1'b0 && cycle >= 0) begin
            if (cycle == 2) held_level = vin;
            if (cycle >= 3 && cycle <= 12) decide(12 - cycle, comp === 1'b1);
            if (cycle == LAST_CYCLE) foreach (pair[k]) pair[k] = MID;
        end

    // ------------------------------------------------------------------------
    // Outputs against the expected state
    // ------------------------------------------------------------------------
    // Read a quarter period after each edge, clear of the logic's updates
    // and of the comparator's 1 ns decision.
    task automatic check_outputs(bit high);
        bit         down      = (pd !== 1'b0);
        bit         waking    = !down && since_release >= RELEASE_EDGES && since_release < WAKE_EDGES;
        bit         sampling  = waking || (cycle >= 0 && cycle <= 1) || (cycle == 2 && high);
        bit         comparing = high && cycle >= 3 && cycle <= 12;
        bit         clamped   = down || since_release < RELEASE_EDGES;
        logic [8:0] want_up, want_dn;
        int         expected;

        foreach (pair[k]) begin
            want_up[k] = (pair[k] == UP);
            want_dn[k] = (pair[k] == DOWN);
        end

        // code at the first look in cycle 13
        if (!down && high && cycle == LAST_CYCLE) begin
            expected = ideal_code(held_level);
            check(code === expected,
                  $sformatf("code %0d for %.6f V, expected %0d", code, held_level, expected));
            check(code === decisions, $sformatf("code %b differs from the decisions %b", code, decisions));
            shown_code = code;
            checked    = started;
            codes++;
        end

        check(pd_analog === pd, $sformatf("pd_analog %b with PD %b", pd_analog, pd));
        check(plate_clamp === clamped, $sformatf("plate_clamp %b, expected %b", plate_clamp, clamped));
        check(sample === sampling, $sformatf("sample %b, expected %b (cycle %0d, %0d edges since release)",
                                             sample, sampling, cycle, since_release));
        check(comp_clk === comparing, $sformatf("comp_clk %b, expected %b (cycle %0d)", comp_clk, comparing, cycle));
        check(ready === expect_ready, $sformatf("ready %b, expected %b (cycle %0d)", ready, expect_ready, cycle));
        check(up === want_up && dn === want_dn,
              $sformatf("up %b dn %b, expected up %b dn %b (cycle %0d)", up, dn, want_up, want_dn, cycle));
        if (expect_ready)
            check(code === shown_code, $sformatf("code %0d changed under READY from %0d", code, shown_code));
        if (down && clock_stopped)
            check(converter.logic_core.gated_clk === 1'b0, "gated clock running in power-down");
    endtask

    always @(posedge clk) if (checking) #(PERIOD / 4) check_outputs(1);
    always @(negedge clk) if (checking) #(PERIOD / 4) check_outputs(0);

    always @(up or dn) if (checking) check((up & dn) === 9'b0, $sformatf("a pair driven both ways: up %b dn %b", up, dn));

    // Watchdog
    always @(posedge clk)
        if (edges > CYCLE_LIMIT) begin
            check(0, $sformatf("watchdog: run not done after %0d cycles", CYCLE_LIMIT));
            finish_run();
        end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    // START and PD change an eighth of a period after an edge, so that no
    // change meets a clock edge or a check.
    task automatic low_phase();
        @(negedge clk) #(PERIOD / 8);
    endtask

    task automatic high_phase();
        @(posedge clk) #(PERIOD / 8);
    endtask

    task automatic cycles(int count);
        repeat (count) @(posedge clk);
    endtask

    // every queued level converted and its code checked
    task automatic drain();
        do @(negedge clk); while (levels.size() > 0 || checked != started);
    endtask

    task automatic pulse_start();
        low_phase();
        start = 1;
        high_phase();
        start = 0;
    endtask

    task automatic convert_pulsed(real volts);
        levels.push_back(volts);
        pulse_start();
        drain();
    endtask

    // the expected state moves at the edge itself, so look 1 ns later
    task automatic wait_cycle(int number);
        do begin
            @(posedge clk);
            #1;
        end while (cycle != number);
    endtask

    task automatic queue_transitions();
        real boundary;

        // mid-scale
        levels.push_back(-LSB / 4);
        levels.push_back(LSB / 4);

        // the codes 512 +- 2^k, where bit k and all below it flip
        for (int k = 8; k >= 0; k--)
            for (int side = 1; side >= -1; side -= 2) begin
                boundary = side * (2.0 ** k) * LSB;
                levels.push_back(boundary - LSB / 4);
                levels.push_back(boundary + LSB / 4);
            end

        // both ends and beyond them, then mid-scale again
        levels.push_back(511 * LSB - LSB / 4);
        levels.push_back(511 * LSB + LSB / 4);
        levels.push_back(1.02);
        levels.push_back(1.5);
        levels.push_back(-511 * LSB - LSB / 4);
        levels.push_back(-511 * LSB + LSB / 4);
        levels.push_back(-1.02);
        levels.push_back(-1.5);
        levels.push_back(LSB / 4);
        levels.push_back(-LSB / 4);
    endtask

    initial begin
        // Power-up with START held across the release
        pd = 1;
        #1 checking = 1;
        cycles(5);
        low_phase();
        pd = 0;

        // Back to back
        queue_transitions();
        drain();

        // START pulsed, idle between conversions
        low_phase();
        start = 0;
        cycles(20);
        convert_pulsed(0.3);
        cycles(3);
        convert_pulsed(-0.7);
        cycles(40);
        convert_pulsed(0.4985);

        // a pulse in mid-conversion is ignored
        levels.push_back(-0.2507);
        pulse_start();
        wait_cycle(5);
        pulse_start();
        drain();
        cycles(5);

        // Power-down in a comparison, clock high
        levels.push_back(0.3);
        pulse_start();
        wait_cycle(7);
        #(PERIOD / 8) pd = 1;
        #1 check_outputs(1);
        set_input(-0.9);
        cycles(10);
        low_phase();
        pd = 0;
        cycles(40);
        convert_pulsed(0.12891);

        // Power-down in a comparison, clock low, START held across the release
        levels.push_back(-0.64453);
        low_phase();
        start = 1;
        wait_cycle(9);
        low_phase();
        pd = 1;
        #1 check_outputs(0);
        cycles(6);
        low_phase();
        pd = 0;
        levels.push_back(0.0013);
        levels.push_back(-0.0005);
        drain();

        low_phase();
        start = 0;
        cycles(20);
        finish_run();
    end

endmodule
