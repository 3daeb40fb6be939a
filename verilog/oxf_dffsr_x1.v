// oxf_dffsr_x1 functional model; the specify block is written by python3 -m oxflo.charz.verilog from oxflo_tt_025C_1v80.lib

`timescale 1ns / 1ps
`default_nettype none

`celldefine
`ifdef USE_POWER_PINS
module oxf_dffsr_x1 (CLK, D, Q, RESET_B, SET_B, VGND, VNB, VPB, VPWR);
    input  CLK;
    input  D;
    output Q;
    input  RESET_B;
    input  SET_B;
    input  VGND;
    input  VNB;
    input  VPB;
    input  VPWR;
`else
module oxf_dffsr_x1 (CLK, D, Q, RESET_B, SET_B);
    input  CLK;
    input  D;
    output Q;
    input  RESET_B;
    input  SET_B;

    supply0 VGND;
    supply0 VNB;
    supply1 VPB;
    supply1 VPWR;
`endif

    reg state;

    // Store D on the rising CLK edge while neither RESET_B nor SET_B is asserted
    always @(posedge CLK)
        if (RESET_B && SET_B)
            state <= D;

    // Force the state while either is low, RESET_B first. Releasing RESET_B while SET_B is
    // still low sets the state, and releasing both together keeps it clear.
    always @(RESET_B or SET_B)
        if (!RESET_B)
            state <= 1'b0;
        else if (!SET_B)
            state <= 1'b1;

    // Drive Q from the state
    buf driver (Q, state);

    // Delays from the table entry at the third slew and third load, checks at the first slew of both pins
    specify
        (posedge CLK => (Q : D)) = (0.321:0.321:0.321, 0.356:0.356:0.356);
        (negedge RESET_B => (Q +: RESET_B)) = (0.351:0.351:0.351);
        (negedge SET_B => (Q -: SET_B)) = (0.518:0.518:0.518);
        $width(posedge CLK, 0.155:0.155:0.155);
        $width(negedge CLK, 0.264:0.264:0.264);
        $setuphold(posedge CLK, posedge D, 0.376:0.376:0.376, -0.046:-0.046:-0.046);
        $setuphold(posedge CLK, negedge D, 0.376:0.376:0.376, -0.046:-0.046:-0.046);
        $width(negedge RESET_B, 0.180:0.180:0.180);
        $recrem(posedge RESET_B, posedge CLK, 0.365:0.365:0.365, -0.106:-0.106:-0.106);
        $width(negedge SET_B, 0.342:0.342:0.342);
        $recrem(posedge SET_B, posedge CLK, 0.003:0.003:0.003, 0.037:0.037:0.037);
    endspecify

endmodule
`endcelldefine

`default_nettype wire
