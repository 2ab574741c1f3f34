// Hand-written behavioural models of the two divider cells, in the form the library Verilog
// (python3 -m ondivra.verilog -> build/lib/ondivra.v) gives them: ports outputs then inputs,
// power pins under `ifdef USE_POWER_PINS, state regs named as the schematic's stage-3 nodes,
// no reset, no specify block.  tests/test_proof.py checks the proof bench against this copy
// until the library Verilog holds the two modules.
// Q is low while CLK is low: the cells' stage-3 nodes hold the state only while CLK is high
// (ondivra/proof/model.py), so Q = !S3 (!Q2B) is high only in the CLK-high half of the cycle
// after the edge that sets it (a pulse of T/2 every N periods, measured at every margin corner
// on the schematic netlists).  A model with Q = ~S3 held through CLK low fails the waves proof.
`timescale 1ns / 1ps

`celldefine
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
    always @(posedge CLK) S3 <= ~S3;
    assign Q = CLK & ~S3;
endmodule
`endcelldefine

`celldefine
module ondivra__div23_1 (
    Q, CLK, MC
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output Q;
    input CLK;
    input MC;
`ifdef USE_POWER_PINS
    inout VPWR;
    inout VGND;
    inout VPB;
    inout VNB;
`endif
    reg Q1B, Q2B;
    always @(posedge CLK) begin
        Q1B <= ~Q2B;
        Q2B <= ~Q2B | (~MC & Q1B);
    end
    assign Q = CLK & ~Q2B;
endmodule
`endcelldefine
