// oxf_dffsr_x1 functional model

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

endmodule
`endcelldefine

`default_nettype wire
