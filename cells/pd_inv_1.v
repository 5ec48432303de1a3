// -----------------------------------------------------------------------------
// pd_inv_1.v   unit inverter model
// -----------------------------------------------------------------------------
`timescale 1ns/1ps
`celldefine
module pd_inv_1 (A, Y);
    input  A;
    output Y;

    not (Y, A);
endmodule
`endcelldefine
