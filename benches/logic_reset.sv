// Reset test of sar_logic, with the comparator unknown until its first decision.
`timescale 1ns / 1ps

module logic_reset;

    localparam real PERIOD = 62.5;
    localparam real STEP   = 1.0;    // ns between samples of the outputs

    logic       clk;
    logic       rst_n;
    logic       cmp;
    logic       decided;             // the model has compared since reset
    logic       model_cmp;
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
        .up_p(up_p), .dn_p(dn_p), .up_n(up_n), .dn_n(dn_n), .cmp(model_cmp)
    );

    initial clk = 1'b0;
    always #(PERIOD / 2.0) clk = ~clk;

    // COMPARATOR
    // The SR latch powers up in no known state, so cmp stays x after every
    // reset until the model has made a decision.
    assign cmp = decided ? model_cmp : 1'bx;

    always @(negedge rst_n)
        decided = 1'b0;

    always @(posedge clk)
        if (cmp_en === 1'b1 && rst_n === 1'b1) begin
            #0.01;
            decided = 1'b1;
        end

    // A new input in each tracking phase.
    int seed = 1;
    always @(posedge sample) begin
        real difference;
        #5;
        difference = (($unsigned($random(seed)) % 1000000) / 1000000.0 - 0.5) * 2.6;
        vinp = 0.9 + difference / 2.0;
        vinn = 0.9 - difference / 2.0;
    end

    // UNKNOWN OUTPUTS
    // Counting starts when reset is first asserted, then every bit is
    // sampled on a fine grid and just after each edge of clk and rst_n.
    logic armed = 1'b0;
    int   unknown = 0;
    int   samples = 0;

    task automatic count_unknown();
        logic [56:0] outputs;
        if (!armed)
            return;
        outputs = {sample, cmp_en, up_p, dn_p, up_n, dn_n, dout, eoc};
        samples++;
        unknown += $countbits(outputs, 1'bx, 1'bz);
    endtask

    always #(STEP) count_unknown();
    always @(clk, rst_n) begin
        #0.01;
        count_unknown();
    end

    // CYCLE TRACKING
    int cycle = -1;

    always @(negedge clk) begin
        #1;
        if (rst_n !== 1'b1)
            cycle = -1;
        else if (cycle >= 0)
            cycle = (cycle + 1) % 16;
        else if (sample === 1'b1)
            cycle = 0;
    end

    always @(negedge rst_n)
        cycle = -1;

    task automatic await_cycle(input int number);
        for (int edges = 0; edges < 40; edges++) begin
            @(negedge clk);
            #2;
            if (cycle == number)
                return;
        end
        $display("reset test stalled: cycle %0d never came", number);
        $fatal(1);
    endtask

    // SEQUENCE
    // The logic first runs unreset, then rst_n is asserted in every cycle of a
    // conversion and released at a falling edge, a rising edge or between them.
    int resets = 0;

    initial begin
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        #10;
        rst_n = 1'b0;
        #0.001;
        armed = 1'b1;
        @(negedge clk);
        #20;
        rst_n = 1'b1;
        resets++;

        for (int number = 0; number < 16; number++)
            for (int style = 0; style < 3; style++) begin
                await_cycle(number);
                #(8.0 + (number % 2) * PERIOD / 2.0);
                rst_n = 1'b0;
                case (style)
                    0: @(negedge clk);
                    1: @(posedge clk);
                    default: begin @(negedge clk); #20; end
                endcase
                rst_n = 1'b1;
                resets++;
            end

        await_cycle(0);
        await_cycle(0);
        $display("resets = %0d", resets);
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
