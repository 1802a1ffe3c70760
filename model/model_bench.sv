`timescale 1ns / 1ps

module model_bench;

    localparam real PERIOD = 20.0;
    // the ideal clocks switch at the midpoint of the transistor benches' 100 ps edges
    localparam real EDGE = 0.05;
    localparam real COMMON = 0.15;
    localparam real STEP = 0.2;
    localparam real INPUT_AT = 1.0;
    localparam real THERM_AT = 19.0;
    localparam real PI = 3.14159265358979;

    logic clk = 1'b1;
    logic wake = 1'b0;
    logic latch = 1'b0;
    logic rst_n = 1'b0;
    logic [123:0] trim = {31{4'd8}};
    real inp = COMMON;
    real inn = COMMON;
    real refp = 0.3;
    real refn = 0.0;
    logic [30:0] therm;
    logic [4:0] code;

    flash_adc_model dut (
        .CLK   (clk),
        .WAKE  (wake),
        .LATCH (latch),
        .RST_N (rst_n),
        .INP   (inp),
        .INN   (inn),
        .REFP  (refp),
        .REFN  (refn),
        .TRIM  (trim),
        .THERM (therm),
        .CODE  (code)
    );

    // clocks
    initial begin
        #(EDGE);
        forever begin
            #(PERIOD / 2) clk = 1'b0;
            #(PERIOD / 2) clk = 1'b1;
        end
    end

    initial begin
        #(8.0 + EDGE);
        forever begin
            wake = 1'b1;
            #(8.5) wake = 1'b0;
            #(PERIOD - 8.5);
        end
    end

    initial begin
        #(13.5 + EDGE);
        forever begin
            latch = 1'b1;
            #(4.0) latch = 1'b0;
            #(PERIOD - 4.0);
        end
    end

    initial #(5.0) rst_n = 1'b1;

    // differential input about the common mode
    task automatic apply(input real difference);
        inp = COMMON + difference / 2.0;
        inn = COMMON - difference / 2.0;
    endtask

    // codes of each sample
    // sample n is taken in period n and decided in it, its gray code is registered at the CLK fall of
    // period n + 1 and its code at the CLK rise of period n + 2, so the job runs one period longer
    // than its samples
    task automatic record(input int job, input int count, input int file);
        logic [30:0] decided [];
        decided = new[count];
        for (int n = 0; n <= count; n++) begin
            #(THERM_AT - INPUT_AT);
            if (n < count) decided[n] = therm;
            #(PERIOD - THERM_AT + INPUT_AT);
            if (n > 0) $fwrite(file, "%0d %0d %h %0d\n", job, n - 1, decided[n - 1], code);
        end
    endtask

    // jobs
    // each job starts 1 ns into a period, while CLK is high
    initial begin : jobs
        string commands, results, command, path;
        int input_file, output_file, found, count, job, value;
        real amplitude, frequency, phase, start, level;
        real levels [];

        if (!$value$plusargs("commands=%s", commands)) $fatal(1, "no +commands=FILE");
        if (!$value$plusargs("results=%s", results)) $fatal(1, "no +results=FILE");
        input_file = $fopen(commands, "r");
        if (input_file == 0) $fatal(1, "cannot open %s", commands);
        output_file = $fopen(results, "w");
        if (output_file == 0) $fatal(1, "cannot write %s", results);

        job = 0;
        #(PERIOD + INPUT_AT);
        while ($fscanf(input_file, "%s", command) == 1) begin
            if (command == "parameters") begin
                if ($fscanf(input_file, "%s", path) != 1) $fatal(1, "parameters without a file");
                dut.load(path);
            end else if (command == "trim") begin
                for (int k = 1; k <= 31; k++) begin
                    if ($fscanf(input_file, "%d", value) != 1 || value < 0 || value > 15)
                        $fatal(1, "trim needs 31 codes from 0 to 15");
                    trim[4 * (k - 1) +: 4] = value;
                end
            end else if (command == "levels") begin
                if ($fscanf(input_file, "%d", count) != 1 || count < 1) $fatal(1, "levels without a count");
                levels = new[count];
                for (int n = 0; n < count; n++) begin
                    if ($fscanf(input_file, "%f", level) != 1) $fatal(1, "levels: %0d of %0d values", n, count);
                    levels[n] = level;
                end
                fork
                    for (int n = 0; n < count; n++) begin
                        apply(levels[n]);
                        #(PERIOD);
                    end
                    record(job, count, output_file);
                join
                job++;
            end else if (command == "sine") begin
                if ($fscanf(input_file, "%d %f %f %f", count, amplitude, frequency, phase) != 4 || count < 1)
                    $fatal(1, "sine needs a count, an amplitude, a frequency and a phase");
                // phase is the input's phase at the nominal sampling instant of the job's first sample
                start = $realtime + PERIOD / 2 - INPUT_AT + EDGE;
                fork
                    repeat (int'(count * PERIOD / STEP)) begin
                        apply(amplitude * $sin(2 * PI * frequency * ($realtime - start) * 1e-9 + phase));
                        #(STEP);
                    end
                    record(job, count, output_file);
                join
                job++;
            end else begin
                $fatal(1, "unknown command %s", command);
            end
        end
        $fclose(output_file);
        $finish;
    end

endmodule
