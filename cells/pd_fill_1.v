// -----------------------------------------------------------------------------
// pd_fill_1.v   one-site filler model
// -----------------------------------------------------------------------------
`timescale 1ns/1ps
`celldefine
module pd_fill_1 ();
endmodule
`endcelldefine
