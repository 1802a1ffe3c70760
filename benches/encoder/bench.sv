`timescale 1ns / 1ps

module encoder_bench;

    localparam real REFERENCE = 0.3;
    localparam real LSB = 2 * REFERENCE / 32;
    localparam real COMMON_MODE = 0.15;
    localparam real LEVEL_SPREAD = 0.2;
    localparam int  RESET_PERIODS = 2;
    localparam int  RANDOM_PERIODS = 600;
    localparam int  LATENCY = 2;
    localparam int  PERIODS = 2048;
    localparam int  REPORTED_MISMATCHES = 20;
    localparam int  REPORTED_CAPTURES = 20;

    typedef enum {CLEAN, LONE_ABOVE, LONE_BELOW, NEXT_ABOVE, NEXT_BELOW} bubble_kind;

    logic         clk = 1'b0;
    logic         wake = 1'b0;
    logic         latch = 1'b0;
    logic         reset_n = 1'b0;
    real          inp = COMMON_MODE;
    real          inn = COMMON_MODE;
    real          refp = REFERENCE;
    real          refn = 0.0;
    // trim code 8 lowers each threshold by 1 mV, well inside the 0.3 LSB that each input level
    // keeps from its nearest threshold.
    logic [123:0] trim = {31{4'd8}};
    logic [30:0]  therm;
    logic [30:0]  bubble = '0;
    logic [30:0]  driven = '0;
    bit           direct = 1'b0;
    bit           unsettled = 1'b0;
    logic [4:0]   forced_capture;
    logic [4:0]   model_code;
    logic [4:0]   code;

    integer seed = 20261221;
    int     period = 0;
    int     failures = 0;
    int     checks = 0;
    int     bubbled = 0;
    int     captures = 0;
    int     capture_failures = 0;

    bit         counted [PERIODS];
    int         level_of [PERIODS];
    int         expected_of [PERIODS];
    bubble_kind kind_of [PERIODS];

    flash_adc_model model (
        .CLK   (clk),
        .WAKE  (wake),
        .LATCH (latch),
        .RST_N (reset_n),
        .INP   (inp),
        .INN   (inn),
        .REFP  (refp),
        .REFN  (refn),
        .TRIM  (trim),
        .THERM (therm),
        .CODE  (model_code)
    );

    encoder dut (
        .CLK   (clk),
        .RST_N (reset_n),
        .THERM (direct ? driven : unsettled ? 31'bx : therm ^ bubble),
        .CODE  (code)
    );

    // clocks
    always begin
        clk = 1'b1;
        #10 clk = 1'b0;
        #10;
    end

    always begin
        #8 wake = 1'b1;
        #8.5 wake = 1'b0;
        #3.5;
    end

    always begin
        #13.5 latch = 1'b1;
        #4 latch = 1'b0;
        #2.5;
    end

    // late decisions
    // every decision stays unknown from LATCH's rise until 5 ns after the next CLK rise, so that a
    // register taking THERM on that rise would capture it unresolved
    initial begin
        #13.5;
        forever begin
            unsettled = 1'b1;
            #11.5 unsettled = 1'b0;
            #8.5;
        end
    end

    // ideal quantisation
    // comparator k fires above a differential input of (2k - 32)/32 of the reference.
    function automatic int level_code(input real differential);
        level_code = 0;
        for (int k = 1; k <= 31; k++) begin
            if (differential > (2 * k - 32) / 32.0 * REFERENCE) level_code++;
        end
    endfunction

    function automatic real random_spread();
        return LEVEL_SPREAD * ($random(seed) % 1001) / 1000.0;
    endfunction

    // bubbles
    // a lone flipped bit with a clean tap between it and the edge must vanish. A bit flipped next to
    // the edge leaves the pattern 1 0 1 0, whose majority puts the edge between its two middle bits,
    // one code toward the flipped bit.
    function automatic int flipped_bit(input bubble_kind kind, input int level);
        case (kind)
            LONE_ABOVE: return level + 2;
            LONE_BELOW: return level - 3;
            NEXT_ABOVE: return level + 1;
            NEXT_BELOW: return level - 2;
            default:    return -1;
        endcase
    endfunction

    function automatic int bubbled_code(input bubble_kind kind, input int level);
        case (kind)
            NEXT_ABOVE: return level + 1;
            NEXT_BELOW: return level - 1;
            default:    return level;
        endcase
    endfunction

    function automatic bit fits(input bubble_kind kind, input int level);
        int bit_index = flipped_bit(kind, level);
        return kind == CLEAN || (bit_index >= 0 && bit_index <= 30);
    endfunction

    // registered code of the period LATENCY before this one
    task automatic check_registered();
        int         sample = period - LATENCY;
        bubble_kind kind;
        if (sample >= 0 && counted[sample]) begin
            kind = kind_of[sample];
            checks++;
            if (code !== 5'(expected_of[sample])) begin
                failures++;
                if (failures <= REPORTED_MISMATCHES) begin
                    $display("mismatch in period %0d: level code %0d, bubble %s, expected %0d, registered %b",
                             sample, level_of[sample], kind.name(), expected_of[sample], code);
                end
            end
        end
    endtask

    // one period
    // each period starts 1 ns after the CLK rise, where the code of the period LATENCY before is read.
    // The input is set while CLK is high, and the bubble after the sampling edge and before LATCH. The
    // bubble stays until the same time of the next period, past the CLK fall that takes THERM.
    task automatic convert(input int target, input bubble_kind kind);
        real differential;
        int  level;

        if (period >= PERIODS) $fatal(1, "more than %0d periods", PERIODS);
        check_registered();

        #1;
        differential = (target - 15.5 + random_spread()) * LSB;
        inp = COMMON_MODE + differential / 2;
        inn = COMMON_MODE - differential / 2;
        level = level_code(differential);
        if (!fits(kind, level)) kind = CLEAN;

        #10;
        bubble = '0;
        if (kind != CLEAN) begin
            bubble[flipped_bit(kind, level)] = 1'b1;
            bubbled++;
        end

        #9;
        counted[period] = reset_n === 1'b1;
        level_of[period] = level;
        kind_of[period] = kind;
        expected_of[period] = bubbled_code(kind, level);
        period++;
    endtask

    // codes still in the registers after the last period
    task automatic drain();
        repeat (LATENCY) begin
            check_registered();
            #20;
            period++;
        end
    endtask

    function automatic logic [30:0] thermometer(input int level);
        for (int k = 0; k < 31; k++) begin
            thermometer[k] = k < level;
        end
    endfunction

    // known register inputs with the unknown ones set from the bits of one combination
    function automatic logic [4:0] captured(input logic [4:0] inputs, input logic [4:0] unknown, input int combination);
        int next = 0;
        captured = inputs;
        for (int b = 0; b < 5; b++) begin
            if (unknown[b]) begin
                captured[b] = (combination >> next) & 1;
                next++;
            end
        end
    endfunction

    // unresolved comparator at the register edge
    // THERM holds the code's thermometer with one bit unknown through the CLK fall. Each gray register
    // bit whose input that leaves unknown may capture either value on its own, so every combination
    // of them is forced into the register in a period of its own, and each must give a code within
    // 1 LSB of the thermometer's at the next CLK rise. The task starts and ends 1 ns after a rise.
    task automatic unresolved(input int target, input int unknown_bit);
        logic [4:0] inputs;
        logic [4:0] unknown;

        driven = thermometer(target);
        driven[unknown_bit] = 1'bx;
        #1;
        inputs = dut.gray;
        for (int b = 0; b < 5; b++) unknown[b] = $isunknown(inputs[b]);

        for (int combination = 0; combination < 1 << $countones(unknown); combination++) begin
            @(negedge clk);
            #1;
            forced_capture = captured(inputs, unknown, combination);
            force dut.gray_registered = forced_capture;
            @(posedge clk);
            #1;
            captures++;
            if ($isunknown(code) || code > target + 1 || code + 1 < target) begin
                capture_failures++;
                if (capture_failures <= REPORTED_CAPTURES) begin
                    $display("unresolved THERM bit %0d at code %0d: register inputs %b, captured %b, code %b",
                             unknown_bit + 1, target, inputs, forced_capture, code);
                end
            end
            release dut.gray_registered;
        end
    endtask

    // every code with every bubble, then random periods
    initial begin
        bubble_kind kind;
        int target;

        #1;
        repeat (RESET_PERIODS) convert(16, CLEAN);
        reset_n = 1'b1;

        for (target = 0; target < 32; target++) begin
            kind = kind.first();
            do begin
                if (fits(kind, target)) begin
                    convert(target, kind);
                    convert(target, CLEAN);
                end
                kind = kind.next();
            end while (kind != kind.first());
        end

        repeat (RANDOM_PERIODS) begin
            target = $unsigned($random(seed)) % 32;
            kind = bubble_kind'($unsigned($random(seed)) % 5);
            convert(target, fits(kind, target) ? kind : CLEAN);
        end
        drain();

        // every code with each THERM bit unresolved
        direct = 1'b1;
        for (target = 0; target < 32; target++) begin
            for (int unknown_bit = 0; unknown_bit < 31; unknown_bit++) unresolved(target, unknown_bit);
        end

        $display("checks = %0d", checks);
        $display("bubbled_periods = %0d", bubbled);
        $display("unresolved_captures = %0d", captures);
        $display("unresolved_failures = %0d", capture_failures);
        $display("failures = %0d", failures + capture_failures);
        $finish;
    end

endmodule
