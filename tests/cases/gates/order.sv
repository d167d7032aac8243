module pair (
    input  logic       clk,
    input  logic       a,
    output logic [1:0] y
);
endmodule
