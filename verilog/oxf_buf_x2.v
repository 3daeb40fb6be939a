// oxf_buf_x2 functional model; the specify block is written by python3 -m oxflo.charz.verilog from oxflo_tt_025C_1v80.lib

`timescale 1ns / 1ps
`default_nettype none

`celldefine
`ifdef USE_POWER_PINS
module oxf_buf_x2 (A, VGND, VNB, VPB, VPWR, X);
    input  A;
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
    output X;
`else
module oxf_buf_x2 (A, X);
    input  A;
    output X;

    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif

    // Drive the output from the input
    buf driver (X, A);

    // Delays from the table entry at the third slew and third load
    specify
        (A +=> X) = (0.083:0.083:0.083, 0.099:0.099:0.099);
    endspecify

endmodule
`endcelldefine

`default_nettype wire
