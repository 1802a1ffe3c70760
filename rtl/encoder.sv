`timescale 1ns / 1ps

module encoder (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic [30:0] THERM,
    output logic [4:0]  CODE
);

    logic [32:0] padded;
    logic [30:0] corrected;
    logic [4:0]  gray;
    logic [4:0]  gray_registered;
    logic [4:0]  binary;

    // rising thermometer bits of one gray bit
    // gray bit b is high from comparator (4m + 1) * 2**b up to, not including, comparator
    // (4m + 3) * 2**b, so each corrected bit reaches one gray bit only
    function automatic logic [30:0] rise_mask(input int position);
        for (int k = 0; k < 31; k++) begin
            rise_mask[k] = (k + 1) % (4 << position) == (1 << position);
        end
    endfunction

    // bubble correction
    assign padded = {1'b0, THERM, 1'b1};
    assign corrected = (padded[30:0] & padded[31:1])
                     | (padded[31:1] & padded[32:2])
                     | (padded[30:0] & padded[32:2]);

    // thermometer to gray
    for (genvar b = 0; b < 5; b++) begin : weight
        localparam logic [30:0] MASK = rise_mask(b);
        assign gray[b] = |(corrected & ~(corrected >> (2 << b)) & MASK);
    end

    // gray register
    // THERM is taken on the CLK fall after the one that sampled it, which leaves the comparators'
    // latches more than 10 ns after LATCH to resolve
    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            gray_registered <= '0;
        end else begin
            gray_registered <= gray;
        end
    end

    // gray to binary
    for (genvar b = 0; b < 5; b++) begin : prefix
        assign binary[b] = ^gray_registered[4:b];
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
