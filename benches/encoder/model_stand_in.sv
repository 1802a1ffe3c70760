`timescale 1ns / 1ps

// Ideal stand-in with the ports and clocking of flash_adc_model. The encoder bench compiles it only
// while model/flash_adc_model.sv does not exist.
module flash_adc_model (
    input  logic         CLK,
    input  logic         WAKE,
    input  logic         LATCH,
    input  logic         RST_N,
    input  real          INP,
    input  real          INN,
    input  real          REFP,
    input  real          REFN,
    input  logic [123:0] TRIM,
    output logic [30:0]  THERM,
    output logic [4:0]   CODE
);

    localparam real TRIM_UNIT = 1e-3;

    real held;

    initial $display("thermometer source: ideal stand-in for flash_adc_model");

    // sampling
    always @(negedge CLK) held = INP - INN;

    // decisions
    // Trim code n lowers the threshold by (2n - 15) trim units.
    always @(posedge LATCH) begin
        for (int k = 1; k <= 31; k++) begin
            THERM[k - 1] = held > (2 * k - 32) / 32.0 * (REFP - REFN)
                                  - (2 * int'(TRIM[4 * (k - 1) +: 4]) - 15) * TRIM_UNIT;
        end
    end

    // output register
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            CODE <= '0;
        end else begin
            CODE <= 5'($countones(THERM));
        end
    end

endmodule
