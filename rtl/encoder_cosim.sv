`timescale 1ns / 1ps

// the Icarus shim of d_cosim packs each port into one 32-bit word and drops
// any bit above that, so CLK and RST_N travel in a vector of their own
module encoder_cosim (
    input  logic [1:0]  CONTROL,
    input  logic [30:0] THERM,
    output logic [4:0]  CODE
);

    encoder core (
        .CLK   (CONTROL[1]),
        .RST_N (CONTROL[0]),
        .THERM (THERM),
        .CODE  (CODE)
    );

endmodule
