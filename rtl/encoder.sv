`timescale 1ns / 1ps

module encoder (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic [30:0] THERM,
    output logic [4:0]  CODE
);

    logic [32:0] padded;
    logic [30:0] corrected;
    logic [30:0] top;
    logic [4:0]  binary;

    function automatic logic [30:0] weight_mask(input int position);
        for (int k = 0; k < 31; k++) begin
            weight_mask[k] = ((k + 1) >> position) % 2 == 1;
        end
    endfunction

    // bubble correction
    assign padded = {1'b0, THERM, 1'b1};
    assign corrected = (padded[30:0] & padded[31:1])
                     | (padded[31:1] & padded[32:2])
                     | (padded[30:0] & padded[32:2]);

    // thermometer to one-hot
    assign top = corrected & ~{1'b0, corrected[30:1]};

    // one-hot to binary
    for (genvar b = 0; b < 5; b++) begin : weight
        localparam logic [30:0] MASK = weight_mask(b);
        assign binary[b] = |(top & MASK);
    end

    // output register
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            CODE <= '0;
        end else begin
            CODE <= binary;
        end
    end

endmodule
