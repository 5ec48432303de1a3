// -----------------------------------------------------------------------------
// power_chain.v   one inverter and one delay cell for OpenSTA power
// -----------------------------------------------------------------------------

module power_chain (a, vbn, y);
    input  a;
    input  vbn;
    output y;

    wire n;

    pd_inv_1  inv (.A(a), .Y(n));
    pd_dlys_1 dly (.A(n), .VBN(vbn), .Y(y));
endmodule
