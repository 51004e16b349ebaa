`timescale 1ns / 1ps
`default_nettype none

`ifdef USE_POWER_PINS

`ifdef FUNCTIONAL
`celldefine
module inv (Y, A, VPWR, VGND);
    output Y;
    input  A;
    input  VPWR;
    input  VGND;
    buf buf0 (Y, A);
endmodule
`endcelldefine
`else  // FUNCTIONAL
`celldefine
module inv (Y, A, VPWR, VGND);
    output Y;
    input  A;
    input  VPWR;
    input  VGND;
    buf buf0 (Y, A);
endmodule
`endcelldefine
`endif // FUNCTIONAL

`else  // USE_POWER_PINS

`ifdef FUNCTIONAL
`ifndef INV_FUNCTIONAL_V
`define INV_FUNCTIONAL_V
`celldefine
module inv (
    Y,
    A
);

    // Module ports
    output Y;
    input  A;

    /* Local signals */
    wire not0_out_Y;

    //  Name  Output      Other arguments
    not not0 (not0_out_Y, A         );
    buf buf0 (Y         , not0_out_Y);

endmodule
`endcelldefine
`endif // INV_FUNCTIONAL_V
`else  // FUNCTIONAL
`celldefine
module inv (Y, A);
    output Y;
    input  A;
    supply1 VPWR;
    buf buf0 (Y, A);
specify
(A -=> Y) = (0:0:0,0:0:0);
endspecify
endmodule
`endcelldefine
`endif // FUNCTIONAL

`endif // USE_POWER_PINS

module assigned (Y, A);
    output Y;
    input  A;
    assign Y = !A;
endmodule

module primitive (Y, A);
    output Y;
    input  A;
    udp_inv inv0 (Y, A);
endmodule

module undriven (Y, A, B);
    output Y;
    input  A;
    input  B;
    wire   and0_out;
    nor nor0 (Y, A, and0_out);
endmodule
