// =============================================================================
// almsar_seq_cosim.sv    Scalar-port view of the sequencer for d_cosim
// =============================================================================

`timescale 1ns / 1ps

// The d_cosim shim for Icarus takes the top-level ports in declaration order,
// inputs first, and carries at most 32 bits in one vector. Every port is
// therefore a scalar here, in the order of the almsar_seq_rtl subcircuit.
module almsar_seq_cosim (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,
    input  logic ofs_en,
    input  logic cmp,
    output logic en,
    output logic pre,
    output logic amp_en,
    output logic track,
    output logic top,
    output logic clkc,
    output logic up0,
    output logic up1,
    output logic up2,
    output logic up3,
    output logic up4,
    output logic up5,
    output logic up6,
    output logic up7,
    output logic up8,
    output logic up9,
    output logic up10,
    output logic up11,
    output logic up12,
    output logic up13,
    output logic up14,
    output logic up15,
    output logic up16,
    output logic up17,
    output logic up18,
    output logic up19,
    output logic up20,
    output logic up21,
    output logic up22,
    output logic up23,
    output logic up24,
    output logic up25,
    output logic up26,
    output logic up27,
    output logic up28,
    output logic up29,
    output logic up30,
    output logic up31,
    output logic up32,
    output logic up33,
    output logic up34,
    output logic up35,
    output logic ofs,
    output logic dout0,
    output logic dout1,
    output logic dout2,
    output logic dout3,
    output logic dout4,
    output logic dout5,
    output logic dout6,
    output logic dout7,
    output logic dout8,
    output logic dout9,
    output logic dvalid,
    output logic dofs
);

    logic [35:0] up;
    logic [9:0]  dout;

    almsar_seq sequencer (
        .clk    (clk),
        .rst_n  (rst_n),
        .pd     (pd),
        .ofs_en (ofs_en),
        .cmp    (cmp),
        .en     (en),
        .pre    (pre),
        .amp_en (amp_en),
        .track  (track),
        .top    (top),
        .clkc   (clkc),
        .up     (up),
        .ofs    (ofs),
        .dout   (dout),
        .dvalid (dvalid),
        .dofs   (dofs)
    );

    assign up0  = up[0];
    assign up1  = up[1];
    assign up2  = up[2];
    assign up3  = up[3];
    assign up4  = up[4];
    assign up5  = up[5];
    assign up6  = up[6];
    assign up7  = up[7];
    assign up8  = up[8];
    assign up9  = up[9];
    assign up10 = up[10];
    assign up11 = up[11];
    assign up12 = up[12];
    assign up13 = up[13];
    assign up14 = up[14];
    assign up15 = up[15];
    assign up16 = up[16];
    assign up17 = up[17];
    assign up18 = up[18];
    assign up19 = up[19];
    assign up20 = up[20];
    assign up21 = up[21];
    assign up22 = up[22];
    assign up23 = up[23];
    assign up24 = up[24];
    assign up25 = up[25];
    assign up26 = up[26];
    assign up27 = up[27];
    assign up28 = up[28];
    assign up29 = up[29];
    assign up30 = up[30];
    assign up31 = up[31];
    assign up32 = up[32];
    assign up33 = up[33];
    assign up34 = up[34];
    assign up35 = up[35];

    assign dout0 = dout[0];
    assign dout1 = dout[1];
    assign dout2 = dout[2];
    assign dout3 = dout[3];
    assign dout4 = dout[4];
    assign dout5 = dout[5];
    assign dout6 = dout[6];
    assign dout7 = dout[7];
    assign dout8 = dout[8];
    assign dout9 = dout[9];

endmodule
