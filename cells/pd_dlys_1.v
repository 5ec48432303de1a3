// -----------------------------------------------------------------------------
// pd_dlys_1.v   short delay cell model
// -----------------------------------------------------------------------------
`timescale 1ns/1ps
`celldefine
module pd_dlys_1 (A, VBN, Y);
    input  A;
    input  VBN;
    output Y;

    not (Y, A);
endmodule
`endcelldefine
