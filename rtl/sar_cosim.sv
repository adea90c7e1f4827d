// Vector ports for d_cosim, whose node lists run from the MSB down
module sar_cosim (
    input  logic [2:0] din,
    output logic [7:0] dout
);

    // din = {cmp, rst_n, clk}, dout = {done, strobe, code}
    sar_search search (
        .clk   (din[0]),
        .rst_n (din[1]),
        .cmp   (din[2]),
        .code  (dout[5:0]),
        .strobe(dout[6]),
        .done  (dout[7])
    );

endmodule
