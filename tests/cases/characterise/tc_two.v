// -----------------------------------------------------------------------------
// tc_two.v   two modules in one file
// -----------------------------------------------------------------------------
`timescale 1ns/1ps
module tc_inv (A, Y);
    input  A;
    output Y;
    not (Y, A);
endmodule
module tc_other (A, Y);
    input  A;
    output Y;
    buf (Y, A);
endmodule
