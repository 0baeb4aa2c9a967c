`timescale 1ns/1ps

// Single-vector ports for d_cosim, most significant bit on the first node
module trim_search_cosim (
    input  logic [3:0] din,
    output logic [9:0] dout
);

    trim_search search (
        .clk     (din[3]),
        .en      (din[2]),
        .cmp     (din[1]),
        .bias_ok (din[0]),
        .cal     (dout[9]),
        .rst     (dout[8]),
        .ready   (dout[7]),
        .code    (dout[6:0])
    );

endmodule
