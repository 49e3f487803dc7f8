// ----------------------------------------------------------------------------
// sar_adc.sv  real-number model of the converter around its logic
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module sar_adc_model (
    input  real        vinp,
    input  real        vinn,
    input  logic       clk,
    input  logic       start,
    input  logic       pd,
    output logic [9:0] code,
    output logic       ready,
    output logic [8:0] up,
    output logic [8:0] dn,
    output logic       sample,
    output logic       comp_clk,
    output logic       pd_analog,
    output logic       plate_clamp,
    output logic       comp
);

    localparam int PAIRS = 9;
    localparam int MOST_HELD_POINTS = 9;

    // ------------------------------------------------------------------------
    // Parameters of the corner
    // ------------------------------------------------------------------------
    // Written by model/parameters.py from the block simulations and read at
    // time zero from the file named by +parameters=FILE, a title line and
    // then one name and value a line in a fixed order. Capacitances are in
    // fF, voltages in V and times in ns.
    real tclk;
    real vref;
    real vcm;
    real cap_p[PAIRS];
    real cap_n[PAIRS];
    real total_p;
    real total_n;
    real coupling;
    real rail_first[PAIRS];
    real rail_second[PAIRS];
    real mid_first[PAIRS];
    real mid_second[PAIRS];
    real offset;
    real noise;
    real decision_ns;
    int  held_points;
    real held_input[MOST_HELD_POINTS];
    real held_first[MOST_HELD_POINTS];
    real held_last[MOST_HELD_POINTS];
    real droop_span_ns;
    real feedthrough;
    int  seed;
    bit  noise_on;
    int  held_file;
    int  residue_file;

    // ------------------------------------------------------------------------
    // Logic, exactly the RTL that the converter runs
    // ------------------------------------------------------------------------
    sar_logic logic_core (
        .clk         (clk),
        .start       (start),
        .pd          (pd),
        .comp        (comp),
        .code        (code),
        .ready       (ready),
        .up          (up),
        .dn          (dn),
        .sample      (sample),
        .comp_clk    (comp_clk),
        .pd_analog   (pd_analog),
        .plate_clamp (plate_clamp)
    );

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------
    int file;

    function automatic real read_value(string name);
        string found;
        real   value;
        if ($fscanf(file, "%s %f\n", found, value) != 2 || found != name) begin
            $display("MODEL ERROR parameter %s expected, %s found", name, found);
            $finish(2);
        end
        return value;
    endfunction

    initial begin
        string path, title;
        if (!$value$plusargs("parameters=%s", path)) begin
            $display("MODEL ERROR no +parameters=FILE");
            $finish(2);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("MODEL ERROR cannot open %s", path);
            $finish(2);
        end
        if ($fgets(title, file) == 0 || title.substr(0, 0) != "#") begin
            $display("MODEL ERROR %s does not start with its title line", path);
            $finish(2);
        end
        tclk        = read_value("tclk_ns");
        vref        = read_value("vref_v");
        vcm         = read_value("vcm_v");
        for (int k = PAIRS - 1; k >= 0; k--) cap_p[k] = read_value($sformatf("cap_p_b%0d_ff", k));
        total_p     = read_value("cap_p_top_ff");
        for (int k = PAIRS - 1; k >= 0; k--) cap_n[k] = read_value($sformatf("cap_n_b%0d_ff", k));
        total_n     = read_value("cap_n_top_ff");
        coupling    = read_value("cap_coupling_ff");
        for (int k = PAIRS - 1; k >= 0; k--) begin
            rail_first[k]  = read_value($sformatf("rail_first_b%0d", k));
            rail_second[k] = read_value($sformatf("rail_second_b%0d", k));
            mid_first[k]   = read_value($sformatf("mid_first_b%0d", k));
            mid_second[k]  = read_value($sformatf("mid_second_b%0d", k));
        end
        offset      = read_value("offset_v");
        noise       = read_value("noise_v");
        decision_ns = read_value("decision_ns");
        droop_span_ns = read_value("droop_span_ns");
        feedthrough = read_value("feedthrough");
        held_points = int'(read_value("held_points"));
        if (held_points < 2 || held_points > MOST_HELD_POINTS) begin
            $display("MODEL ERROR %0d held points, not 2 to %0d", held_points, MOST_HELD_POINTS);
            $finish(2);
        end
        for (int i = 0; i < held_points; i++) begin
            held_input[i] = read_value($sformatf("held_input_%0d_v", i));
            held_first[i] = read_value($sformatf("held_first_%0d_v", i));
            held_last[i]  = read_value($sformatf("held_last_%0d_v", i));
        end
        $fclose(file);
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        noise_on = !$test$plusargs("noiseless");
        held_file = 0;
        if ($value$plusargs("held=%s", path)) begin
            held_file = $fopen(path, "w");
            if (held_file == 0) begin
                $display("MODEL ERROR cannot write %s", path);
                $finish(2);
            end
        end
        residue_file = 0;
        if ($value$plusargs("residues=%s", path)) begin
            residue_file = $fopen(path, "w");
            if (residue_file == 0) begin
                $display("MODEL ERROR cannot write %s", path);
                $finish(2);
            end
        end
    end

    // ------------------------------------------------------------------------
    // Held sample
    // ------------------------------------------------------------------------
    // The switches' transfer and the droop are interpolated between the DC
    // inputs of the front-end run, and extended beyond its ends along their
    // last segments. The held plates drift from the first comparison onward
    // at the rate that run showed from the first to its last reading. They
    // also follow the input after the hold by the switches' feedthrough.
    real     held;
    real     droop_rate;
    realtime first_compare;
    bit      first_pending;
    real     input_held;
    real     fell[3] = '{0.0, 0.0, 0.0};
    realtime fell_at[3] = '{0.0, 0.0, 0.0};

    // The bench sets the input at each rising clock edge for the next
    // falling one, so it is read at falling edges, where it stands still,
    // and extrapolated along the smaller of the last two slopes. A step (a
    // new DC level) then counts once it is there and never overshoots.
    always @(negedge clk) begin
        fell[2]    = fell[1];
        fell[1]    = fell[0];
        fell[0]    = vinp - vinn;
        fell_at[2] = fell_at[1];
        fell_at[1] = fell_at[0];
        fell_at[0] = $realtime;
    end

    function automatic real input_now(realtime now);
        real recent, earlier, slope;
        if (fell_at[2] == fell_at[1] || fell_at[1] == fell_at[0]) return fell[0];
        recent  = (fell[0] - fell[1]) / (fell_at[0] - fell_at[1]);
        earlier = (fell[1] - fell[2]) / (fell_at[1] - fell_at[2]);
        if (recent * earlier <= 0.0) slope = 0.0;
        else slope = (recent > 0.0 ? recent : -recent) < (earlier > 0.0 ? earlier : -earlier) ? recent : earlier;
        return fell[0] + slope * (now - fell_at[0]);
    endfunction

    // segment of the front-end inputs that holds x, the end ones extended
    function automatic int segment(real x);
        int i = 0;
        while (i < held_points - 2 && x > held_input[i + 1]) i++;
        return i;
    endfunction

    always @(negedge sample) begin
        real input_v, share, first, last;
        int  i;
        input_v    = vinp - vinn;
        i          = segment(input_v);
        share      = (input_v - held_input[i]) / (held_input[i + 1] - held_input[i]);
        first      = held_first[i] + share * (held_first[i + 1] - held_first[i]);
        last       = held_last[i] + share * (held_last[i + 1] - held_last[i]);
        held       = first;
        droop_rate = (last - first) / droop_span_ns;
        input_held = input_v;
        first_pending = 1;
    end

    // ------------------------------------------------------------------------
    // Bottom plates
    // ------------------------------------------------------------------------
    // Each plate approaches its driver's level after a move. The block run
    // gives the share of the step left at the comparison edge after the move
    // (first) and one period later (second), so the tail is exponential from
    // that edge with tau = tclk / ln(first / second). Moves towards a rail
    // and back to Vcm go through different switches and keep their own pair.
    real     plate_p[PAIRS];
    real     plate_n[PAIRS];
    real     aim_p[PAIRS];
    real     aim_n[PAIRS];
    real     share_first[PAIRS];
    real     tau[PAIRS];
    realtime moved_at[PAIRS];
    real     settled;
    logic [8:0] last_up = '0;
    logic [8:0] last_dn = '0;

    // share of pair k's last step still to come at time now
    function automatic real remaining(int k, realtime now);
        real share;
        if (share_first[k] == 0.0) return 0.0;
        share = share_first[k] * $exp(-(now - moved_at[k] - tclk / 2.0) / tau[k]);
        return share > 1.0 ? 1.0 : share;
    endfunction

    // Top-plate difference that pair k's plates add when at the given levels.
    // Each total holds the coupling between the plates, which a differential
    // step charges from both sides.
    function automatic real pair_step(int k, real level_p, real level_n);
        real charge_p, charge_n;
        charge_p = cap_p[k] * (level_p - vcm);
        charge_n = cap_n[k] * (level_n - vcm);
        return (charge_p * (total_n - coupling) - charge_n * (total_p - coupling))
               / (total_p * total_n - coupling * coupling);
    endfunction

    // Up puts P on VREF and N on VSS, down the reverse, and mid both on Vcm.
    always @(up or dn) begin
        real left, first, second;
        for (int k = 0; k < PAIRS; k++)
            if (up[k] !== last_up[k] || dn[k] !== last_dn[k]) begin
                left        = remaining(k, $realtime);
                plate_p[k]  = aim_p[k] + (plate_p[k] - aim_p[k]) * left;
                plate_n[k]  = aim_n[k] + (plate_n[k] - aim_n[k]) * left;
                settled    -= pair_step(k, aim_p[k], aim_n[k]);
                aim_p[k]    = up[k] === 1'b1 ? vref : dn[k] === 1'b1 ? 0.0 : vcm;
                aim_n[k]    = up[k] === 1'b1 ? 0.0 : dn[k] === 1'b1 ? vref : vcm;
                settled    += pair_step(k, aim_p[k], aim_n[k]);
                moved_at[k] = $realtime;
                first  = (up[k] === 1'b1 || dn[k] === 1'b1) ? rail_first[k] : mid_first[k];
                second = (up[k] === 1'b1 || dn[k] === 1'b1) ? rail_second[k] : mid_second[k];
                share_first[k] = first;
                // a tail with no measurable second reading is taken as fast
                tau[k] = (second / first > 1.0e-9 && second / first < 1.0) ? tclk / $ln(first / second) : tclk / 20.0;
            end
        last_up = up;
        last_dn = dn;
    end

    // Plates rest at Vcm once the parameters are read.
    initial begin
        #0;
        settled = 0.0;
        for (int k = 0; k < PAIRS; k++) begin
            plate_p[k]     = vcm;
            plate_n[k]     = vcm;
            aim_p[k]       = vcm;
            aim_n[k]       = vcm;
            share_first[k] = 0.0;
            tau[k]         = 1.0;
            moved_at[k]    = 0.0;
        end
    end

    // ------------------------------------------------------------------------
    // Top plates and comparator
    // ------------------------------------------------------------------------
    // Charge balance of each side: a plate that moves by dV moves its top
    // plate by dV times its group's share of the side's total capacitance,
    // parasitics included. Pairs still settling add the rest of their step.
    function automatic real residue(realtime now);
        real sum, left;
        sum = held + settled + droop_rate * (first_pending ? 0.0 : now - first_compare);
        sum += feedthrough * (input_now(now) - input_held);
        for (int k = 0; k < PAIRS; k++) begin
            left = remaining(k, now);
            if (left != 0.0)
                sum += (pair_step(k, plate_p[k], plate_n[k]) - pair_step(k, aim_p[k], aim_n[k])) * left;
        end
        return sum;
    endfunction

    real compared;

    always @(posedge comp_clk) begin
        real drawn;
        if (first_pending) begin
            first_compare = $realtime;
            first_pending = 0;
            if (held_file != 0) begin
                $fdisplay(held_file, "%.9f", held);
                $fflush(held_file);
            end
        end
        drawn    = noise_on ? noise * $dist_normal(seed, 0, 1000000) * 1.0e-6 : 0.0;
        compared = residue($realtime) - offset + drawn;
        if (residue_file != 0) begin
            $fdisplay(residue_file, "%.9f", residue($realtime));
            $fflush(residue_file);
        end
        comp <= #(decision_ns) compared > 0.0;
    end

    initial comp = 1'b0;

endmodule
