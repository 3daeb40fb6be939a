// oxf_dffr_x1 functional model; the specify block is written by python3 -m oxflo.charz.verilog from oxflo_tt_025C_1v80.lib

`timescale 1ns / 1ps
`default_nettype none

`celldefine
`ifdef USE_POWER_PINS
module oxf_dffr_x1 (CLK, D, Q, RESET_B, VGND, VNB, VPB, VPWR);
    input  CLK;
    input  D;
    output Q;
    input  RESET_B;
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
`else
module oxf_dffr_x1 (CLK, D, Q, RESET_B);
    input  CLK;
    input  D;
    output Q;
    input  RESET_B;

    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif

    reg state;

    // Store D on the rising CLK edge; a low RESET_B clears the state and holds it clear
    always @(posedge CLK or negedge RESET_B)
        if (!RESET_B)
            state <= 1'b0;
        else
            state <= D;

    // Drive Q from the state
    buf driver (Q, state);

    // Delays from the table entry at the third slew and third load, checks at the first slew of both pins
    specify
        (posedge CLK => (Q : D)) = (0.340:0.340:0.340, 0.341:0.341:0.341);
        (negedge RESET_B => (Q +: RESET_B)) = (0.159:0.159:0.159);
        $width(posedge CLK, 0.149:0.149:0.149);
        $width(negedge CLK, 0.232:0.232:0.232);
        $setuphold(posedge CLK, posedge D, 0.141:0.141:0.141, -0.044:-0.044:-0.044);
        $setuphold(posedge CLK, negedge D, 0.141:0.141:0.141, -0.044:-0.044:-0.044);
        $width(negedge RESET_B, 0.186:0.186:0.186);
        $recrem(posedge RESET_B, posedge CLK, -0.106:-0.106:-0.106, 0.139:0.139:0.139);
    endspecify

endmodule
`endcelldefine

`default_nettype wire
