// -----------------------------------------------------------------------------
// garbled.v   block netlist cut off mid-instance
// -----------------------------------------------------------------------------

module plumb_block (clk_in, data_in, VBN_CLK, VBN_DATA, clk_out, data_out);
    input  clk_in;
    input  data_in;
    input  VBN_CLK;
    input  VBN_DATA;
    output clk_out;
    output data_out;

    wire clk_0, clk_1, clk_2, clk_3, clk_4, clk_5;
    wire data_0, data_1, data_2, data_3, data_4, data_5;

    // clock path
    pd_inv_1  clk_inv_in   (.A(clk_in), .Y(clk_0));
    pd_dlys_1 clk_dly_0    (.A(clk_0), .VBN(VBN_CLK), .Y(clk_1));
    pd_dlys_1 clk_dly_1    (.A(clk_1), .VBN(VBN_CLK), .Y(clk_2));
    pd_inv_1  clk_inv_mid  (.A(clk_2), .Y(clk_3));
    pd_dlys_1 clk_dly_2    (.A(clk_3), .VBN(VBN_CLK), .Y(clk_4));
    pd_dlys_1 clk_dly_3    (.A(clk_4), .VBN(VBN_CLK), .Y(clk_5));
    pd_inv_1  clk_inv_out  (.A(clk_5), .Y(clk_out));

    // data path
    pd_inv_1  data_inv_in  (.A(data_in), .Y(data_0));
    pd_dlys_1 data_dly_0   (.A(data_0), .VBN(VBN_DATA), .Y(data_1));
    pd_dlys_1 data_dly_1   (.A(data_1), .VBN
