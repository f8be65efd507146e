module trim_ctrl (clk, rst_n);
 input clk;
 input rst_n;

 wire _0412_;
 wire clknet_4_7__leaf_clk;

 sg13g2_inv_1 clkload0 (.A(clknet_4_7__leaf_clk));
 sg13g2_buf_1 clkload1 (.A(clknet_4_7__leaf_clk));
 sg13g2_nand2_1 _0412_ (.A(rst_n),
    .B(clknet_4_7__leaf_clk),
    .Y(_0412_));
endmodule
