module pulse_counter (clk,
    rst_n,
    in,
    out);
 input clk;
 input rst_n;
 input in;
 output out;

 wire _000_;
 wire \count[0] ;
 wire clknet_0_clk;

 sky130_fd_sc_hd__clkbuf_8 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sky130_fd_sc_hd__clkinv_1 clkload0 (.A(clknet_0_clk));
 sky130_fd_sc_hd__nand2_1 _001_ (.A(in),
    .B(\count[0] ),
    .Y(_000_));
 sky130_fd_sc_hd__dfrtp_1 \count[0]$_DFF_PN0_  (.D(_000_),
    .Q(\count[0] ),
    .RESET_B(rst_n),
    .CLK(clknet_0_clk));
 sky130_fd_sc_hd__buf_2 output1 (.A(\count[0] ),
    .X(out));
endmodule
