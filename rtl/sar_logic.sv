// Successive-approximation sequencer of the nemra-sar converter, clocked on the falling edge of clk.
`timescale 1ns / 1ps

module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,     // SR latch, 1 when INP > INN
    output logic       sample,
    output logic       cmp_en,
    output logic [8:0] up_p,
    output logic [8:0] dn_p,
    output logic [8:0] up_n,
    output logic [8:0] dn_n,
    output logic [9:0] dout,
    output logic       eoc
);

    localparam logic [3:0] LAST_TRACK = 4'd3;
    localparam logic [3:0] FIRST_BIT  = 4'd5;   // bit 9, array at rest
    localparam logic [3:0] LAST_BIT   = 4'd14;  // bit 0

    logic [1:0] reset_sync;
    logic       running;
    logic [3:0] cycle;      // cycle whose falling edge comes next
    logic [8:0] result;     // bits 9 to 1
    logic [3:0] group;
    logic       valid;      // a conversion has finished since reset

    // RESET RELEASE
    // rst_n asserts at once and releases through two flops, so every flop
    // of the sequencer leaves the hold state on the same edge.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign running = reset_sync[1];
    assign group   = LAST_BIT - 4'd1 - cycle;

    // SEQUENCER
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle  <= 4'd15;
            sample <= 1'b0;
            cmp_en <= 1'b0;
            up_p   <= '0;
            dn_p   <= '0;
            up_n   <= '0;
            dn_n   <= '0;
            result <= '0;
            valid  <= 1'b0;
            dout   <= '0;
            eoc    <= 1'b0;
        end else if (!running) begin
            // Hold: bootstrap capacitors charge, plates rest at VCM.
            cycle  <= 4'd15;
            sample <= 1'b0;
            cmp_en <= 1'b0;
            up_p   <= '0;
            dn_p   <= '0;
            up_n   <= '0;
            dn_n   <= '0;
            eoc    <= 1'b0;
        end else begin
            cycle  <= cycle + 4'd1;
            sample <= (cycle == 4'd15) || (cycle <= LAST_TRACK);
            cmp_en <= (cycle >= LAST_TRACK + 4'd1) && (cycle < LAST_BIT);

            // The hold state after reset also ends in cycle 15, so eoc waits
            // for the first finished conversion.
            eoc    <= valid && (cycle == 4'd15);

            // Decision of bit 9 down to bit 1, then the next group moves.
            // A 1 pulls the P plate down and the N plate up.
            if (cycle >= FIRST_BIT && cycle < LAST_BIT) begin
                result[group] <= cmp;
                up_p[group]   <= !cmp;
                dn_p[group]   <= cmp;
                up_n[group]   <= cmp;
                dn_n[group]   <= !cmp;
            end

            // Bit 0, result out, plates back to VCM before tracking. dout
            // moves here, one cycle ahead of eoc, because the host takes it
            // on the rising edge of eoc.
            if (cycle == LAST_BIT) begin
                valid <= 1'b1;
                dout  <= {result, cmp};
                up_p <= '0;
                dn_p <= '0;
                up_n <= '0;
                dn_n <= '0;
            end
        end
    end

endmodule
