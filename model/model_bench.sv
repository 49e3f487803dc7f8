// ----------------------------------------------------------------------------
// model_bench.sv  tone, ramp and level runs of the model
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module model_bench;

    localparam real PERIOD = 35.714;
    localparam real VICM = 0.5;
    localparam real PI = 3.14159265358979;

    logic       clk = 0;
    logic       start = 1;
    logic       pd;
    logic [9:0] code;
    logic       ready;
    logic       comp_clk;
    real        vinp = VICM;
    real        vinn = VICM;

    sar_adc_model converter (
        .vinp        (vinp),
        .vinn        (vinn),
        .clk         (clk),
        .start       (start),
        .pd          (pd),
        .code        (code),
        .ready       (ready),
        .up          (),
        .dn          (),
        .sample      (),
        .comp_clk    (comp_clk),
        .pd_analog   (),
        .plate_clamp (),
        .comp        ()
    );

    always #(PERIOD / 2) clk = !clk;

    // ------------------------------------------------------------------------
    // Run settings
    // ------------------------------------------------------------------------
    // +mode=tone   +samples=N +cycles=M +amplitude=V    coherent sine
    // +mode=ramp   +samples=N +low=V +high=V           linear in time
    // +mode=levels +levels=FILE                        one DC level a code, each from the
    //                                                  middle of the conversion before
    // +held=FILE                                       held sample at each first comparison
    // +residues=FILE                                   comparator input at each comparison
    string mode;
    string out_path;
    string levels_path;
    int    samples;
    int    cycles;
    real   amplitude;
    real   low;
    real   high;
    real   levels[$];
    int    out_file;
    int    taken = 0;
    int    comparisons = 0;
    int    level_index = 0;
    real   conversion_ns = 14 * PERIOD;

    // The differential input at time t, in V. The tone is coherent whatever
    // its phase at the first sample, and the ramp runs a little past its ends.
    function automatic real input_at(real t);
        real phase;
        if (mode == "tone") begin
            phase = 2.0 * PI * cycles * t / (samples * conversion_ns);
            return amplitude * $sin(phase);
        end
        if (mode == "ramp")
            return low + (high - low) * t / (samples * conversion_ns);
        return levels[level_index];
    endfunction

    // The levels deck steps to the next level 3.5 ns before the fifth
    // comparison clock of a conversion, so the held plates see the step
    // through the open switches in the last decisions. The model takes the
    // next level once the fourth comparison is over. The clock's change from
    // X at time zero is no comparison.
    always @(negedge comp_clk) if ($realtime > 0) begin
        comparisons++;
        if (comparisons % 10 == 4 && level_index < levels.size() - 1) level_index++;
    end

    // The switches open on a falling edge, so each rising edge sets the
    // input that the next falling edge will hold.
    always @(posedge clk) begin
        real volts;
        volts = input_at($realtime + PERIOD / 2);
        vinp  = VICM + volts / 2.0;
        vinn  = VICM - volts / 2.0;
    end

    initial begin
        int  levels_file;
        real level;
        if (!$value$plusargs("mode=%s", mode) || !$value$plusargs("out=%s", out_path)) begin
            $display("MODEL ERROR +mode and +out are needed");
            $finish(2);
        end
        if (mode == "levels") begin
            if (!$value$plusargs("levels=%s", levels_path)) begin
                $display("MODEL ERROR +levels=FILE is needed");
                $finish(2);
            end
            levels_file = $fopen(levels_path, "r");
            if (levels_file == 0) begin
                $display("MODEL ERROR cannot open %s", levels_path);
                $finish(2);
            end
            while ($fscanf(levels_file, "%f\n", level) == 1) levels.push_back(level);
            $fclose(levels_file);
            samples = levels.size();
        end else if (mode == "tone") begin
            if (!$value$plusargs("samples=%d", samples) || !$value$plusargs("cycles=%d", cycles)
                || !$value$plusargs("amplitude=%f", amplitude)) begin
                $display("MODEL ERROR tone needs +samples, +cycles and +amplitude");
                $finish(2);
            end
        end else if (mode == "ramp") begin
            if (!$value$plusargs("samples=%d", samples) || !$value$plusargs("low=%f", low)
                || !$value$plusargs("high=%f", high)) begin
                $display("MODEL ERROR ramp needs +samples, +low and +high");
                $finish(2);
            end
        end else begin
            $display("MODEL ERROR unknown mode %s", mode);
            $finish(2);
        end
        if (samples < 1) begin
            $display("MODEL ERROR no samples");
            $finish(2);
        end
        out_file = $fopen(out_path, "w");
        if (out_file == 0) begin
            $display("MODEL ERROR cannot write %s", out_path);
            $finish(2);
        end

        // PD is high from power-up, which resets every register, and the
        // conversions run back to back, 14 cycles each, from the first START
        // taken after the wake count.
        pd = 1;
        #100 pd = 0;
    end

    // Codes
    always @(posedge ready) begin
        #1 $fdisplay(out_file, "%0d", code);
        taken++;
        if (taken == samples) begin
            $fclose(out_file);
            $display("MODEL DONE %0d codes", taken);
            $finish;
        end
    end

endmodule
