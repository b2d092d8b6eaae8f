`timescale 1ns/1ns

// kept out of synthesis, where pixel_logic is the top
`ifndef SYNTHESIS

module pixel_cosim (
    input  wire [6:0]  din,
    output wire [17:0] dout
);

    pixel_logic core (
        .clk       (din[0]),
        .rst_n     (din[1]),
        .pd        (din[2]),
        .read      (din[3]),
        .sin       (din[4]),
        .hit_l     (din[5]),
        .hit_h     (din[6]),
        .pd_analog (dout[0]),
        .fe_reset  (dout[1]),
        .preset  (dout[2]),
        .csa_reset (dout[3]),
        .sout      (dout[4]),
        .armed     (dout[5]),
        .count     (dout[17:6])
    );

endmodule

`endif
