`timescale 1ns / 1ps

module dwa_cosim (
    input  logic [10:0] din,  // {rst_n, tmode, clk, therm[7:0]}
    output logic [11:0] dout  // {code[3:0], sel[7:0]}
);

    dwa logic_core (
        .clk   (din[8]),
        .rst_n (din[10]),
        .tmode (din[9]),
        .therm (din[7:0]),
        .sel   (dout[7:0]),
        .code  (dout[11:8])
    );

endmodule
