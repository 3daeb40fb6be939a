// oxf_inv_x1 functional model; the specify block is written by python3 -m oxflo.charz.verilog from oxflo_tt_025C_1v80.lib

`timescale 1ns / 1ps
`default_nettype none

`celldefine
`ifdef USE_POWER_PINS
module oxf_inv_x1 (A, VGND, VNB, VPB, VPWR, Y);
    input  A;
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
    output Y;
`else
module oxf_inv_x1 (A, Y);
    input  A;
    output Y;

    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif

    // Invert the input
    not inverter (Y, A);

    // Delays from the table entry at the third slew and third load
    specify
        (A -=> Y) = (0.058:0.058:0.058, 0.042:0.042:0.042);
    endspecify

endmodule
`endcelldefine

`default_nettype wire
