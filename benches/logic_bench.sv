// Self-checking testbench of sar_logic around the real-number model.
`timescale 1ns / 1ps

module logic_bench;

    localparam real PERIOD   = 62.5;
    localparam real LSB      = 2.4 / 1024.0;
    localparam int  CODES    = 1024;
    localparam int  BEYOND   = 64;    // inputs past full scale, both signs
    localparam int  SHOWN    = 40;    // failures printed in full
    localparam int  START    = 4;     // falling edges from release to sample, at most
    localparam int  EOC_HOLD = 17;    // cycles from release to the first eoc, at least

    logic       clk;
    logic       rst_n;
    logic       cmp;
    logic       sample;
    logic       cmp_en;
    logic [8:0] up_p, dn_p, up_n, dn_n;
    logic [9:0] dout;
    logic       eoc;
    real        vinp = 0.9;
    real        vinn = 0.9;

    sar_logic dut (
        .clk(clk), .rst_n(rst_n), .cmp(cmp), .sample(sample), .cmp_en(cmp_en),
        .up_p(up_p), .dn_p(dn_p), .up_n(up_n), .dn_n(dn_n), .dout(dout), .eoc(eoc)
    );

    sar_model model (
        .vinp(vinp), .vinn(vinn), .clk(clk), .sample(sample), .cmp_en(cmp_en),
        .up_p(up_p), .dn_p(dn_p), .up_n(up_n), .dn_n(dn_n), .cmp(cmp)
    );

    initial clk = 1'b0;
    always #(PERIOD / 2.0) clk = ~clk;

    // FAILURES
    int failures = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= SHOWN)
            $display("FAIL %0.3f ns: %s", $realtime, message);
    endtask

    function automatic int ideal_code(input real difference);
        real level;
        level = $floor(512.0 + difference / LSB);
        if (level < 0.0)    return 0;
        if (level > 1023.0) return 1023;
        return $rtoi(level);
    endfunction

    // INPUT PLAN
    // Every code once in shuffled order, 0.1 to 0.9 LSB above its lower edge,
    // then inputs past full scale. Later conversions take random codes, some
    // of them past full scale too, so no input lies on a code edge.
    real plan [CODES + BEYOND];
    int  next_input = 0;
    int  seed = 1;

    function automatic real random_unit();
        return ($unsigned($random(seed)) % 1000000) / 1000000.0;
    endfunction

    function automatic real off_edge(input int code);
        return (code - 512 + 0.1 + 0.8 * random_unit()) * LSB;
    endfunction

    initial begin : planning
        int order [CODES];
        int pick, swap;
        for (int code = 0; code < CODES; code++)
            order[code] = code;
        for (int last = CODES - 1; last > 0; last--) begin
            pick = $unsigned($random(seed)) % (last + 1);
            swap = order[last];
            order[last] = order[pick];
            order[pick] = swap;
        end
        for (int index = 0; index < CODES; index++)
            plan[index] = off_edge(order[index]);
        for (int index = 0; index < BEYOND; index++)
            plan[CODES + index] = (index % 2 ? 1.0 : -1.0) * (1.2 + 0.01 + 0.29 * random_unit());
    end

    // The model tracks until sample falls, so a new input in cycle 0 is safe.
    always @(posedge sample) begin
        real difference;
        #5;
        if (next_input < CODES + BEYOND)
            difference = plan[next_input];
        else
            difference = off_edge(int'($unsigned($random(seed)) % 1084) - 30);
        next_input++;
        vinp = 0.9 + difference / 2.0;
        vinn = 0.9 - difference / 2.0;
    end

    // CYCLE TRACKING
    // cycle is the cycle that the last falling edge began, -1 while the logic
    // holds after reset. decisions holds what the logic took from cmp.
    int         cycle = -1;
    int         hold_edges = 0;
    logic [9:0] decisions;
    int         expected;
    int         ready_code;
    logic       word_ready = 1'b0;   // a conversion ended since the last eoc
    logic       eoc_due = 1'b0;
    int         completed = 0;
    int         eoc_pulses = 0;
    int         codes_checked = 0;
    real        edge_time = -1.0;
    real        reset_time = -1.0;
    real        release_time = -1.0;
    real        dout_time = -1.0;
    logic       first_eoc = 1'b0;

    task automatic expect_hold(input string where);
        if (sample !== 1'b0 || cmp_en !== 1'b0 || eoc !== 1'b0)
            fail($sformatf("%s: sample %b, cmp_en %b, eoc %b, not the hold state",
                           where, sample, cmp_en, eoc));
        if ({up_p, dn_p, up_n, dn_n} !== '0)
            fail($sformatf("%s: plates not all at VCM", where));
    endtask

    task automatic expect_cycle(input int number);
        logic [8:0] up_p_due, dn_p_due, up_n_due, dn_n_due;
        up_p_due = '0;
        dn_p_due = '0;
        up_n_due = '0;
        dn_n_due = '0;
        if (number >= 6 && number <= 14)
            for (int group = 8; group >= 14 - number; group--) begin
                up_p_due[group] = !decisions[group + 1];
                dn_p_due[group] = decisions[group + 1];
                up_n_due[group] = decisions[group + 1];
                dn_n_due[group] = !decisions[group + 1];
            end

        if (sample !== (number <= 4))
            fail($sformatf("cycle %0d: sample is %b", number, sample));
        if (cmp_en !== (number >= 5 && number <= 14))
            fail($sformatf("cycle %0d: cmp_en is %b", number, cmp_en));
        if (up_p !== up_p_due || dn_p !== dn_p_due)
            fail($sformatf("cycle %0d: P plates up %b dn %b, due up %b dn %b",
                           number, up_p, dn_p, up_p_due, dn_p_due));
        if (up_n !== up_n_due || dn_n !== dn_n_due)
            fail($sformatf("cycle %0d: N plates up %b dn %b, due up %b dn %b",
                           number, up_n, dn_n, up_n_due, dn_n_due));
        if (eoc !== eoc_due)
            fail($sformatf("cycle %0d: eoc is %b", number, eoc));
        if (number == 15 && dout !== decisions)
            fail($sformatf("cycle 15: dout %b, decisions %b", dout, decisions));
    endtask

    always @(negedge clk) begin : tracking
        logic decision;
        int   ending;
        edge_time = $realtime;
        decision  = cmp;
        ending    = cycle;
        eoc_due   = 1'b0;
        if (ending >= 5 && ending <= 14)
            decisions[14 - ending] = decision;

        // eoc rises at this edge, ahead of the check below.
        if (ending == 15 && rst_n === 1'b1) begin
            completed++;
            word_ready = 1'b1;
            ready_code = expected;
            eoc_due    = 1'b1;
        end
        #1;

        if (rst_n !== 1'b1) begin
            cycle = -1;
            expect_hold("reset");
        end else if (cycle == -1) begin
            hold_edges++;
            if (sample === 1'b1) begin
                cycle = 0;
                expect_cycle(0);
            end else begin
                expect_hold("hold after release");
                if (hold_edges == START + 1)
                    fail($sformatf("no conversion %0d falling edges after release", hold_edges));
            end
        end else begin
            cycle = (cycle + 1) % 16;
            expect_cycle(cycle);
        end
    end

    always @(negedge sample)
        if (rst_n === 1'b1)
            expected = ideal_code(vinp - vinn);

    // RESET
    always @(negedge rst_n) begin
        reset_time = $realtime;
        cycle      = -1;
        hold_edges = 0;
        word_ready = 1'b0;
        eoc_due    = 1'b0;
        first_eoc  = 1'b0;
        #0.01;
        expect_hold("reset asserted");
    end

    always @(posedge rst_n) begin
        release_time = $realtime;
        hold_edges   = 0;
        first_eoc    = 1'b1;
    end

    // OUTPUT EVENTS
    // Outputs move only at a falling edge of clk or as reset is asserted.
    always @(sample, cmp_en, up_p, dn_p, up_n, dn_n, eoc)
        if (rst_n === 1'b1 && $realtime != edge_time && $realtime != reset_time)
            fail("a control output moved away from a falling edge");

    always @(up_p, dn_p, up_n, dn_n) begin
        #0.001;
        if ((^up_p ^ ^dn_p ^ ^up_n ^ ^dn_n) === 1'bx) begin
            fail($sformatf("plate controls unknown: P %b %b, N %b %b", up_p, dn_p, up_n, dn_n));
        end else begin
            if ((up_p & dn_p) != '0)
                fail($sformatf("up_p and dn_p high together: %b %b", up_p, dn_p));
            if ((up_n & dn_n) != '0)
                fail($sformatf("up_n and dn_n high together: %b %b", up_n, dn_n));
        end
    end

    // The tracker has not yet moved on at the edge, so cycle is the one ending.
    always @(dout) begin
        if (rst_n === 1'b1 && $realtime != reset_time) begin
            if ($realtime != edge_time || cycle != 14)
                fail($sformatf("dout moved to %0d outside the edge that ends cycle 14", dout));
            #0.001;
            if (eoc !== 1'b0)
                fail("dout moved while eoc was high");
        end
        dout_time = $realtime;
    end

    always @(posedge eoc) begin
        eoc_pulses++;
        if (rst_n !== 1'b1)
            fail("eoc rose in reset");
        if (first_eoc && $realtime - release_time < EOC_HOLD * PERIOD)
            fail($sformatf("first eoc %0.2f ns after release", $realtime - release_time));
        first_eoc = 1'b0;
        if (!word_ready) begin
            fail($sformatf("eoc rose on word %0d with no finished conversion", dout));
        end else begin
            codes_checked++;
            if (dout !== ready_code)
                fail($sformatf("code %0d, due %0d", dout, ready_code));
            if ($realtime - dout_time < PERIOD - 0.01)
                fail($sformatf("dout moved %0.2f ns before eoc rose", $realtime - dout_time));
        end
        word_ready = 1'b0;
    end

    // SEQUENCE
    task automatic await_cycle(input int number);
        for (int edges = 0; edges < 40; edges++) begin
            @(negedge clk);
            #2;
            if (cycle == number)
                return;
        end
        fail($sformatf("cycle %0d never came", number));
    endtask

    task automatic await_conversions(input int count);
        int target;
        target = completed + count;
        for (int edges = 0; edges < 20 * count + 40 && completed < target; edges++)
            @(negedge clk);
        if (completed < target)
            fail($sformatf("%0d conversions did not finish", count));
    endtask

    int reset_cases = 0;

    initial begin
        rst_n = 1'b0;
        #100;
        rst_n = 1'b1;
        await_conversions(CODES + BEYOND + 1);

        // rst_n is asserted in every cycle, in the low and the high half,
        // and released at a falling edge, at a rising edge or between them.
        for (int number = 0; number < 16; number++)
            for (int half = 0; half < 2; half++)
                for (int style = 0; style < 3; style++) begin
                    await_cycle(number);
                    #(8.0 + half * PERIOD / 2.0);
                    rst_n = 1'b0;
                    repeat ((number + style) % 3) @(negedge clk);
                    case (style)
                        0: @(negedge clk);
                        1: @(posedge clk);
                        default: begin @(negedge clk); #20; end
                    endcase
                    rst_n = 1'b1;
                    reset_cases++;
                    await_conversions(2);
                end

        await_conversions(2);
        #10;
        if (eoc_pulses != completed)
            fail($sformatf("%0d eoc pulses for %0d finished conversions", eoc_pulses, completed));
        if (codes_checked < CODES + BEYOND + 2 * reset_cases)
            fail($sformatf("only %0d codes checked", codes_checked));
        $display("conversions = %0d", completed);
        $display("eoc_pulses = %0d", eoc_pulses);
        $display("codes_checked = %0d", codes_checked);
        $display("reset_cases = %0d", reset_cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
