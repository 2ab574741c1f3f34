// A wrong model of ondivra__tff_1 for tests/test_proof.py: it divides by 3 (S3 holds on every
// third rising edge), so the waves proof must find the cell (which divides by 2) disagreeing
// with it.  Same ports and state reg as the real model; Q low while CLK is low, as the cell.
`timescale 1ns / 1ps

module ondivra__tff_1 (
    Q, CLK
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Q;
    input CLK;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`endif
    reg S3;
    reg [1:0] n = 2'd0;
    always @(posedge CLK) begin
        n <= (n == 2'd2) ? 2'd0 : n + 2'd1;
        if (n != 2'd2) S3 <= ~S3;
    end
    assign Q = CLK & ~S3;
endmodule
