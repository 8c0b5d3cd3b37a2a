`timescale 1ns/1ps

// d_cosim reaches Icarus through one input and one output vector, listed
// most significant bit first in the deck
module search_cosim (
    input  logic [22:0] din,
    output logic [20:0] dout
);

    logic [4:0]  code;
    logic        done, decided, window;
    logic [12:0] count;

    search core (
        .refclk       (din[22]),
        .en           (din[21]),
        .fdiv         (din[20]),
        .ovr          (din[19]),
        .short_window (din[18]),
        .code_ovr     (din[17:13]),
        .target       (din[12:0]),
        .code         (code),
        .done         (done),
        .count        (count),
        .decided      (decided),
        .window       (window)
    );

    assign dout = {code, done, decided, window, count};

endmodule
