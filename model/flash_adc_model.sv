`timescale 1ns / 1ps

module track_hold_model (
    input  logic CLK,
    input  real  INP,
    input  real  INN,
    output real  HOLDP,
    output real  HOLDN
);

    // the held value is formed this long after the sampling instant, from the input's history,
    // so that a sampling delay ahead of the clock edge can be modelled
    localparam real LATENCY = 1.0;
    localparam int DEPTH = 64;

    real gain = 1.0;
    real delay = 0.0;
    real offset = 0.0;

    real event_time [0:DEPTH-1];
    real event_p [0:DEPTH-1];
    real event_n [0:DEPTH-1];
    int latest = 0;

    initial begin
        event_time[0] = 0.0;
        event_p[0] = 0.0;
        event_n[0] = 0.0;
    end

    // input history
    always @(INP or INN) begin
        if ($realtime != event_time[latest]) latest = (latest + 1) % DEPTH;
        event_time[latest] = $realtime;
        event_p[latest] = INP;
        event_n[latest] = INN;
    end

    // sampling
    // the input is taken as linear between events that bracket the sampling instant, and as
    // constant after its last event, so that a sine given as points and a level both sample right
    always @(negedge CLK) begin : sample
        real instant, share, p, n, common, difference;
        int later, earlier;

        if (delay <= -LATENCY) $fatal(1, "sampling delay %g ns is not after the input's latency", delay);
        instant = $realtime + delay;
        #(LATENCY + delay);

        later = latest;
        repeat (DEPTH - 1) begin
            earlier = (later + DEPTH - 1) % DEPTH;
            if (event_time[earlier] <= instant && event_time[later] > instant) break;
            if (event_time[later] <= instant) break;
            later = earlier;
        end
        if (event_time[later] <= instant) begin
            p = event_p[later];
            n = event_n[later];
        end else begin
            share = (instant - event_time[earlier]) / (event_time[later] - event_time[earlier]);
            p = event_p[earlier] + share * (event_p[later] - event_p[earlier]);
            n = event_n[earlier] + share * (event_n[later] - event_n[earlier]);
        end

        common = (p + n) / 2.0;
        difference = gain * (p - n) + offset;
        HOLDP = common + difference / 2.0;
        HOLDN = common - difference / 2.0;
    end

endmodule


module comparator_model (
    input  logic       CLK,
    input  logic       WAKE,
    input  logic       LATCH,
    input  real        INP,
    input  real        INN,
    input  real        REFP,
    input  real        REFN,
    input  logic [3:0] TRIM,
    input  real        OFFSET,
    input  real        WEIGHT0,
    input  real        WEIGHT1,
    input  real        WEIGHT2,
    input  real        WEIGHT3,
    input  real        WAKE_DELAY,
    input  real        STANDBY_SHARE,
    input  real        DECISION_DELAY,
    output logic       OUT
);

    real sampled_at = 0.0;
    real woken_at = 0.0;
    real correction, threshold;
    real awake = 1.0;
    real window = 0.0;
    real lead = 0.0;

    initial OUT = 1'b0;

    always @(negedge CLK) sampled_at = $realtime;
    always @(posedge WAKE) woken_at = $realtime;

    // trim DAC
    // each unit group steers its current to one load or the other, so a bit adds or removes its weight
    function automatic real steered(input logic bit_value, input real weight);
        return bit_value ? weight : -weight;
    endfunction

    // integrated gain while waking
    // the tail current rises from its standby share with a time constant of a third of the wake
    // delay, and the preamplifier integrates from the sampling edge to LATCH
    function automatic real charge(input real from, input real to);
        real tau, start, rising;
        tau = WAKE_DELAY / 3.0;
        start = from > woken_at ? from : woken_at;
        if (to <= start) return STANDBY_SHARE * (to - from);
        rising = tau > 0.0 ? (1.0 - STANDBY_SHARE) * tau
                             * ($exp(-(start - woken_at) / tau) - $exp(-(to - woken_at) / tau)) : 0.0;
        return STANDBY_SHARE * (start - from) + (to - start) - rising;
    endfunction

    // decision
    // the trim current is steady, so its share of the threshold grows as the integrated gain falls
    // the share is kept while the clocks keep their timing, since it costs two exponentials
    always @(posedge LATCH) begin
        correction = steered(TRIM[0], WEIGHT0) + steered(TRIM[1], WEIGHT1)
                   + steered(TRIM[2], WEIGHT2) + steered(TRIM[3], WEIGHT3);
        if ($abs($realtime - sampled_at - window) > 1e-6 || $abs(sampled_at - woken_at - lead) > 1e-6 || !WAKE) begin
            window = $realtime - sampled_at;
            lead = sampled_at - woken_at;
            awake = WAKE ? charge(sampled_at, $realtime) / window : STANDBY_SHARE;
        end
        threshold = (REFP - REFN) + OFFSET - correction / awake;
        OUT <= #(DECISION_DELAY) (INP - INN) > threshold;
    end

endmodule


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

    localparam int COMPARATORS = 31;
    localparam int SEGMENTS = 32;

    real offset [1:COMPARATORS];
    real weight [1:COMPARATORS][0:3];
    real wake_delay = 0.0;
    real standby_share = 0.125;
    real decision_delay = 1.0;
    real holdp, holdn;

    initial begin
        for (int k = 1; k <= COMPARATORS; k++) begin
            offset[k] = 0.0;
            for (int b = 0; b < 4; b++) weight[k][b] = 1.0e-3 * (1 << b);
        end
    end

    track_hold_model sample (
        .CLK   (CLK),
        .INP   (INP),
        .INN   (INN),
        .HOLDP (holdp),
        .HOLDN (holdn)
    );

    // ladder and comparators
    // comparator k sees tap k against tap 32-k, so it trips at a differential input of (k-16) LSB
    for (genvar k = 1; k <= COMPARATORS; k++) begin : slice
        localparam real HIGH = real'(k) / SEGMENTS;
        localparam real LOW = real'(SEGMENTS - k) / SEGMENTS;

        comparator_model comparator (
            .CLK            (CLK),
            .WAKE           (WAKE),
            .LATCH          (LATCH),
            .INP            (holdp),
            .INN            (holdn),
            .REFP           (REFN + (REFP - REFN) * HIGH),
            .REFN           (REFN + (REFP - REFN) * LOW),
            .TRIM           (TRIM[4 * (k - 1) +: 4]),
            .OFFSET         (offset[k]),
            .WEIGHT0        (weight[k][0]),
            .WEIGHT1        (weight[k][1]),
            .WEIGHT2        (weight[k][2]),
            .WEIGHT3        (weight[k][3]),
            .WAKE_DELAY     (wake_delay),
            .STANDBY_SHARE  (standby_share),
            .DECISION_DELAY (decision_delay),
            .OUT            (THERM[k - 1])
        );
    end

    encoder digital (
        .CLK   (CLK),
        .RST_N (RST_N),
        .THERM (THERM),
        .CODE  (CODE)
    );

    // parameters
    // a file of lines "name value" or "name comparator value" or "weight comparator bit value",
    // in volts and nanoseconds
    task automatic load(input string path);
        int file, k, b, found;
        string name;
        real value;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        while (!$feof(file)) begin
            found = $fscanf(file, "%s", name);
            if (found != 1) break;
            if (name == "offset" || name == "weight") begin
                b = 0;
                found = name == "offset" ? $fscanf(file, "%d %f", k, value) - 1 : $fscanf(file, "%d %d %f", k, b, value) - 2;
                if (k < 1 || k > COMPARATORS || b < 0 || b > 3) $fatal(1, "%s: no %s %0d %0d", path, name, k, b);
                if (name == "offset") offset[k] = value;
                else weight[k][b] = value;
            end else begin
                found = $fscanf(file, "%f", value);
                if (name == "hold_gain") sample.gain = value;
                else if (name == "sampling_delay") sample.delay = value;
                else if (name == "hold_offset") sample.offset = value;
                else if (name == "wake_delay") wake_delay = value;
                else if (name == "standby_share") standby_share = value;
                else if (name == "decision_delay") decision_delay = value;
                else $fatal(1, "%s: unknown parameter %s", path, name);
            end
            if (found != 1) $fatal(1, "%s: no value for %s", path, name);
        end
        $fclose(file);
    endtask

endmodule
