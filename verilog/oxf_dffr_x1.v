// oxf_dffr_x1 functional model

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

endmodule
`endcelldefine

`default_nettype wire
