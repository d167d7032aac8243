module pair (a,
    clk,
    y);
 input a;
 input clk;
 output [2:0] y;

 wire net1;
 wire \hold[0] ;

 sg13g2_buf_1 input1 (.A(a),
    .X(net1));
 sg13g2_inv_1 \y[0]$_inv_  (.A(net1),
    .Y(y[0]));
 sg13g2_buf_1 output2 (.A(\hold[0] ),
    .X(y[1]));
 sg13g2_buf_1 hold3 (.A(net1),
    .X(\hold[0] ));
 sg13g2_inv_1 clkload0 (.A(clk));
 sg13g2_fill_2 FILLER_0_0 ();
 sg13g2_fill_1 FILLER_0_2 ();
 sg13g2_fill_2 FILLER_1_0 ();
endmodule
