// -----------------------------------------------------------------------------
// tc_inv.v   test inverter model
// -----------------------------------------------------------------------------
`timescale 1ns/10ps
`celldefine
module tc_inv (A, Y);
    input  A;
    output Y;

    not (Y, A);
endmodule
`endcelldefine
