// Real-number model of the nemra-sar sampling arrays and comparator, driven by sar_logic.
`timescale 1ns / 1ps

module sar_model (
    input  real        vinp,     // V, each input at the switch
    input  real        vinn,
    input  logic       clk,
    input  logic       sample,
    input  logic       cmp_en,
    input  logic [8:0] up_p, dn_p, up_n, dn_n,
    output logic       cmp       // 1 when INP > INN, held between decisions
);

    localparam int GROUPS = 9;
    localparam int MAX_POINTS = 256;
    localparam real UNIT = 5.4e-15;   // F, nominal unit

    // PARAMETERS
    real vrefp = 1.2;
    real vcm = 0.6;
    real vrefn = 0.0;
    real group_p [GROUPS];            // F, group k of each side
    real group_n [GROUPS];
    real dummy_p = UNIT;
    real dummy_n = UNIT;
    int  points = 0;                  // Q_p(V) table, ascending in V
    real table_v [MAX_POINTS];
    real table_p [MAX_POINTS];        // C, parasitic charge on TOPP at table_v
    real table_n [MAX_POINTS];
    real offset = 0.0;                // V, decision flips at INP - INN = offset
    real noise = 0.0;                 // V rms, input referred, per decision
    real ktc = 0.0;                   // V rms, sampled on each top plate
    int  seed = 1;
    string parameter_path;

    // STATE
    real charge_p, charge_n;          // C, held on each top plate since sampling
    real top_p, top_n;                // V, after the latest solve
    logic held = 1'b0;                // a sample with known plates was taken

    // PARAMETER FILE
    // One entry a line, '#' starts a comment:
    //   reference VREFP VCM VREFN
    //   group K C_P C_N             (K from 8 to 0, F)
    //   dummy C_P C_N
    //   charge V Q_P Q_N            (V, C; ascending V)
    //   offset V / noise V / ktc V
    function automatic void read_parameters(input string path);
        int    file, status, line_number, group;
        string line, key, word;
        real   first, second, third;
        bit    seen [GROUPS];
        bit    seen_dummy;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "sar_model: no parameter file at %s", path);
        seen_dummy = 1'b0;
        foreach (seen[k]) seen[k] = 1'b0;
        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            key = "";
            status = $sscanf(line, "%s", key);
            if (status < 1 || key.substr(0, 0) == "#")
                continue;
            if (key == "reference") begin
                if ($sscanf(line, "%s %g %g %g %s", key, first, second, third, word) != 4)
                    $fatal(1, "sar_model: line %0d of %s: %s", line_number, path, line);
                vrefp = first;
                vcm   = second;
                vrefn = third;
            end else if (key == "group") begin
                if ($sscanf(line, "%s %d %g %g %s", key, group, first, second, word) != 4
                        || group < 0 || group >= GROUPS || first <= 0 || second <= 0)
                    $fatal(1, "sar_model: line %0d of %s: %s", line_number, path, line);
                group_p[group] = first;
                group_n[group] = second;
                seen[group] = 1'b1;
            end else if (key == "dummy") begin
                if ($sscanf(line, "%s %g %g %s", key, first, second, word) != 3
                        || first <= 0 || second <= 0)
                    $fatal(1, "sar_model: line %0d of %s: %s", line_number, path, line);
                dummy_p = first;
                dummy_n = second;
                seen_dummy = 1'b1;
            end else if (key == "charge") begin
                if ($sscanf(line, "%s %g %g %g %s", key, first, second, third, word) != 4
                        || points >= MAX_POINTS
                        || (points > 0 && first <= table_v[points - 1]))
                    $fatal(1, "sar_model: line %0d of %s: %s", line_number, path, line);
                table_v[points] = first;
                table_p[points] = second;
                table_n[points] = third;
                points++;
            end else if (key == "offset" || key == "noise" || key == "ktc") begin
                if ($sscanf(line, "%s %g %s", key, first, word) != 2
                        || (key != "offset" && first < 0))
                    $fatal(1, "sar_model: line %0d of %s: %s", line_number, path, line);
                if (key == "offset")
                    offset = first;
                else if (key == "noise")
                    noise = first;
                else
                    ktc = first;
            end else begin
                $fatal(1, "sar_model: line %0d of %s: %s", line_number, path, line);
            end
        end
        $fclose(file);

        foreach (seen[k])
            if (!seen[k])
                $fatal(1, "sar_model: group %0d is missing from %s", k, path);
        if (!seen_dummy)
            $fatal(1, "sar_model: the dummy is missing from %s", path);
        if (points < 2)
            $fatal(1, "sar_model: %s holds %0d charge points, fewer than 2", path, points);
    endfunction

    initial begin
        for (int k = 0; k < GROUPS; k++) begin
            group_p[k] = UNIT * (1 << k);
            group_n[k] = UNIT * (1 << k);
        end
        if ($value$plusargs("model_params=%s", parameter_path))
            read_parameters(parameter_path);
        void'($value$plusargs("model_seed=%d", seed));
        cmp = 1'b0;
    end

    // PARASITIC CHARGE
    // Linear between table points and beyond both ends. With no table the
    // top plates carry no parasitic.
    function automatic real parasitic(input real voltage, input bit side_n);
        int  low;
        real q_low, q_high;
        if (points < 2)
            return 0.0;
        low = 0;
        while (low < points - 2 && voltage > table_v[low + 1])
            low++;
        q_low  = side_n ? table_n[low] : table_p[low];
        q_high = side_n ? table_n[low + 1] : table_p[low + 1];
        return q_low + (q_high - q_low) * (voltage - table_v[low]) / (table_v[low + 1] - table_v[low]);
    endfunction

    function automatic real parasitic_slope(input real voltage, input bit side_n);
        int low;
        if (points < 2)
            return 0.0;
        low = 0;
        while (low < points - 2 && voltage > table_v[low + 1])
            low++;
        return ((side_n ? table_n[low + 1] : table_p[low + 1]) - (side_n ? table_n[low] : table_p[low]))
            / (table_v[low + 1] - table_v[low]);
    endfunction

    // BOTTOM PLATES
    // Decoded as in cdac_switch: UP alone to VREFP, DN alone to VREFN, else VCM.
    function automatic real bottom(input logic up, input logic dn);
        if (up && !dn)
            return vrefp;
        if (dn && !up)
            return vrefn;
        return vcm;
    endfunction

    // Charge on one top plate at voltage V with the plates as given.
    function automatic real plate_charge(input real voltage, input logic [8:0] up, input logic [8:0] dn,
                                         input bit side_n);
        real total;
        total = (side_n ? dummy_n : dummy_p) * (voltage - vcm) + parasitic(voltage, side_n);
        for (int k = 0; k < GROUPS; k++)
            total += (side_n ? group_n[k] : group_p[k]) * (voltage - bottom(up[k], dn[k]));
        return total;
    endfunction

    // Newton steps on the charge held since sampling.
    function automatic real top_voltage(input real held_charge, input real start, input logic [8:0] up,
                                  input logic [8:0] dn, input bit side_n);
        real voltage, array, step;
        array = side_n ? dummy_n : dummy_p;
        for (int k = 0; k < GROUPS; k++)
            array += side_n ? group_n[k] : group_p[k];
        voltage = start;
        for (int iteration = 0; iteration < 20; iteration++) begin
            step = (plate_charge(voltage, up, dn, side_n) - held_charge)
                / (array + parasitic_slope(voltage, side_n));
            voltage -= step;
            if (step < 1e-9 && step > -1e-9)
                return voltage;
        end
        $fatal(1, "sar_model: the top-plate voltage did not converge near %g V", voltage);
        return voltage;
    endfunction

    // Icarus 13 misreads $isunknown of a concatenation here, so the check
    // takes the reduction XOR, which is unknown when any bit is.
    function automatic bit controls_known(input logic [35:0] controls);
        return (^controls) !== 1'bx;
    endfunction

    function automatic real gaussian(input real sigma);
        if (sigma == 0.0)
            return 0.0;
        return sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // SAMPLING
    // Plates with unknown controls leave no charge to convert, so every
    // decision until the next sample is unknown.
    always @(negedge sample) begin
        held = controls_known({up_p, dn_p, up_n, dn_n});
        top_p = vinp + gaussian(ktc);
        top_n = vinn + gaussian(ktc);
        if (held) begin
            charge_p = plate_charge(top_p, up_p, dn_p, 1'b0);
            charge_n = plate_charge(top_n, up_n, dn_n, 1'b1);
        end
    end

    // DECISION
    // CLK1 is clk gated by cmp_en.
    always @(posedge clk) begin
        if (cmp_en === 1'b1) begin
            if (!held || !controls_known({up_p, dn_p, up_n, dn_n})) begin
                cmp <= 1'bx;
            end else begin
                top_p = top_voltage(charge_p, top_p, up_p, dn_p, 1'b0);
                top_n = top_voltage(charge_n, top_n, up_n, dn_n, 1'b1);
                cmp <= (top_p - top_n + gaussian(noise) > offset);
            end
        end else if (cmp_en !== 1'b0) begin
            cmp <= 1'bx;
        end
    end

    // ONE-HOT CONTROLS
    always @(up_p or dn_p or up_n or dn_n)
        if ((|(up_p & dn_p)) === 1'b1 || (|(up_n & dn_n)) === 1'b1)
            $error("sar_model: up and dn of one group raised together (P %b/%b, N %b/%b)",
                   up_p, dn_p, up_n, dn_n);

endmodule
