`timescale 1ns / 1ps

module encoder_reset_test;

    logic        clk = 1'b0;
    logic        reset_n = 1'bx;
    logic [30:0] therm = 'x;
    logic [4:0]  code;

    integer seed = 20261221;
    bit     scramble = 1'b1;
    bit     in_reset = 1'b0;
    int     unknown_outputs = 0;
    int     failures = 0;
    int     checks = 0;

    encoder dut (
        .CLK   (clk),
        .RST_N (reset_n),
        .THERM (therm),
        .CODE  (code)
    );

    function automatic logic [30:0] thermometer(input int level);
        for (int k = 0; k < 31; k++) begin
            thermometer[k] = k < level;
        end
    endfunction

    function automatic int random_below(input int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    function automatic logic [30:0] scrambled();
        logic [30:0] value;
        logic [30:0] unknown;
        value = $random(seed);
        unknown = $random(seed);
        case (random_below(4))
            0: return 'x;
            1: return value;
            2: begin
                for (int k = 0; k < 31; k++) begin
                    if (unknown[k]) value[k] = 1'bx;
                end
                return value;
            end
            default: return thermometer(random_below(32));
        endcase
    endfunction

    task automatic expect_code(input logic [4:0] expected, input string when);
        checks++;
        if (code !== expected) begin
            failures++;
            $display("wrong code %b %s at %0.2f ns, expected %0d", code, when, $realtime, expected);
        end
    endtask

    // clock, high 0 to 10 ns of each period
    always begin
        clk = 1'b1;
        #10 clk = 1'b0;
        #10;
    end

    // unknown and random thermometer
    // the driver steps every 3.1 ns, so over a run its changes fall on both clock edges and between them.
    always #3.1 begin
        if (scramble) therm = scrambled();
    end

    // outputs during reset
    // the samples sit 0.25 ns off the half-nanosecond grid, away from every clock and reset edge.
    initial begin
        #0.25;
        forever begin
            if (in_reset) begin
                checks++;
                for (int b = 0; b < 5; b++) begin
                    if ($isunknown(code[b])) unknown_outputs++;
                    else if (code[b]) failures++;
                end
            end
            #0.5;
        end
    end

    task automatic reset_episode(input realtime assert_at, input realtime release_at);
        int level;

        #(assert_at - $realtime);
        reset_n = 1'b0;
        in_reset = 1'b1;

        // known thermometer ahead of release
        #(release_at - 2.0 - $realtime);
        scramble = 1'b0;
        level = random_below(32);
        therm = thermometer(level);
        #2.0;
        reset_n = 1'b1;
        in_reset = 1'b0;

        // codes after release
        // THERM is taken on the first CLK fall after release and reaches CODE on the rise after it. A
        // rise ahead of that fall registers the cleared gray register.
        #0.5 expect_code(5'd0, "after release");
        if (clk === 1'b0) begin
            @(posedge clk);
            #1 expect_code(5'd0, "at the rise before the first fall after release");
        end
        @(negedge clk);
        @(posedge clk);
        #1 expect_code(5'(level), "at the first code after release");
        level = random_below(32);
        therm = thermometer(level);
        @(negedge clk);
        @(posedge clk);
        #1 expect_code(5'(level), "at the second code after release");
        scramble = 1'b1;
    endtask

    // power-up, then assertions mid-period, on a rising edge and on a falling edge
    initial begin
        reset_episode(3.0, 125.0);
        reset_episode(200.0, 335.0);
        reset_episode(447.3, 583.7);
        reset_episode(730.0, 902.9);
        reset_episode(1011.1, 1125.0);

        #40;
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
