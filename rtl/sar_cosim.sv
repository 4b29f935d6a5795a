// Wrapper of sar_logic for ngspice d_cosim under Icarus.
`timescale 1ns / 1ps

// ngspice's Icarus shim hangs on a port wider than 32 bits, so the outputs
// leave in three ports. The d_cosim instance lists their bits in one vector,
// port after port in this order and each port MSB first.
module sar_cosim (
    input  wire [2:0]  digital_in,    // {cmp, rst_n, clk}
    output wire [17:0] plate_p,       // {dn_p, up_p}
    output wire [17:0] plate_n,       // {dn_n, up_n}
    output wire [12:0] status         // {eoc, dout, cmp_en, sample}
);

    sar_logic logic_core (
        .clk    (digital_in[0]),
        .rst_n  (digital_in[1]),
        .cmp    (digital_in[2]),
        .sample (status[0]),
        .cmp_en (status[1]),
        .up_p   (plate_p[8:0]),
        .dn_p   (plate_p[17:9]),
        .up_n   (plate_n[8:0]),
        .dn_n   (plate_n[17:9]),
        .dout   (status[11:2]),
        .eoc    (status[12])
    );

endmodule
