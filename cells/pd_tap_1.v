// -----------------------------------------------------------------------------
// pd_tap_1.v   well and substrate tap model
// -----------------------------------------------------------------------------
`timescale 1ns/1ps
`celldefine
module pd_tap_1 ();
endmodule
`endcelldefine
