// Conversions of the control RTL around the analog model, with the convert bench's sequence.
`timescale 1ns/1ps

module ennbisect_model;

    localparam realtime PERIOD = 100.0;
    localparam realtime FRAME  = 1200.0;   // one conversion, from the reset pulse on
    localparam realtime LAST   = 1150.0;   // end of the convert bench's transient
    localparam realtime WAKE_EDGE = 450.5; // rising edge that the wake-up bench's phase counts from
    localparam realtime WAKE_LAST = 1650.0; // end of the wake-up bench's transient

    logic       CLK = 1'b1;
    logic       RST_N = 1'b1;
    logic       PD = 1'b0;
    logic       START = 1'b0;
    logic       HL, HR, SAMPLE, DAC_RST, EOC, BUSY;
    logic [7:0] B, D;
    real        VIN = 0.0;

    ennbisect_control control (
        .CLK(CLK), .RST_N(RST_N), .PD(PD), .START(START), .HL(HL), .HR(HR),
        .SAMPLE(SAMPLE), .DAC_RST(DAC_RST), .B(B), .D(D), .EOC(EOC), .BUSY(BUSY)
    );

    ennbisect_analog analog (
        .VIN(VIN), .CLK(CLK), .SAMPLE(SAMPLE), .DAC_RST(DAC_RST), .B(B), .PD(PD),
        .HL(HL), .HR(HR)
    );

    // CLOCK
    // Every edge is at the middle of the convert bench's 1 ns ramp, so CLK
    // falls at 0.5 ns and rises at 50.5 ns.
    initial begin
        #0.5 CLK = 1'b0;
        forever #(PERIOD / 2) CLK = ~CLK;
    end

    // CONVERSION
    // From the start of a frame: RST_N low from 5.5 to 20.5 ns, VIN at the
    // level from 150.5 to 255.5 ns and at the farther rail otherwise, START
    // from 200.5 to 300.5 ns, so E0 is the edge at 250.5 ns. A conversion that
    // has not ended by 1150 ns stops the run.
    task automatic convert(input real level, output int code);
        realtime start;
        real far;

        start = $realtime;
        far = (level < analog.vref / 2) ? analog.vref : 0.0;
        VIN = far;
        #5.5 RST_N = 1'b0;
        #15.0 RST_N = 1'b1;
        #130.0 VIN = level;
        #50.0 START = 1'b1;
        #55.0 VIN = far;
        #45.0 START = 1'b0;

        while (EOC !== 1'b1 && $realtime < start + LAST)
            #1.0;
        if (EOC !== 1'b1)
            $fatal(1, "model: the conversion at %0.6f V did not end by %0.0f ns", level, LAST);
        if ($isunknown(D))
            $fatal(1, "model: the conversion at %0.6f V gave an unknown code", level);
        code = int'(D);
        #(start + FRAME - $realtime);
    endtask

    // WAKE-UP
    // The wake-up bench's sequence: PD high from time zero, RST_N low from 5.5
    // to 20.5 ns, VIN at the level throughout, and PD falling as START rises,
    // phase ns after the rising edge at 450.5 ns. START falls 150 ns later.
    task automatic wake_up(input real level, input real phase, output int code);
        PD = 1'b1;
        VIN = level;
        #5.5 RST_N = 1'b0;
        #15.0 RST_N = 1'b1;
        #(WAKE_EDGE + phase - $realtime);
        PD = 1'b0;
        START = 1'b1;
        #150.0 START = 1'b0;

        while (EOC !== 1'b1 && $realtime < WAKE_LAST)
            #1.0;
        if (EOC !== 1'b1)
            $fatal(1, "model: the wake-up at %0.6f V, phase %0.1f ns, did not end by %0.0f ns",
                   level, phase, WAKE_LAST);
        if ($isunknown(D))
            $fatal(1, "model: the wake-up at %0.6f V gave an unknown code", level);
        code = int'(D);
    endtask

    // RUNS
    // +vin=V gives one conversion, or with +wake_phase=NS one conversion
    // after a wake-up. +ramp=N converts N + 1 levels from 0 to VREF, or from
    // +from=V to +to=V, and prints each level with its code.
    initial begin
        real level, low, high, phase;
        int code, levels;

        wait (analog.ready);
        if ($value$plusargs("wake_phase=%f", phase)) begin
            if (!$value$plusargs("vin=%f", level))
                $fatal(1, "model: +wake_phase needs +vin=V");
            if (phase < 0.0 || phase >= PERIOD)
                $fatal(1, "model: +wake_phase must lie within one clock period");
            wake_up(level, phase, code);
            $display("model_code = %0d", code);
        end else if ($value$plusargs("ramp=%d", levels)) begin
            low = 0.0;
            high = analog.vref;
            void'($value$plusargs("from=%f", low));
            void'($value$plusargs("to=%f", high));
            if (levels < 1 || high <= low)
                $fatal(1, "model: +ramp needs a positive number of steps and +to above +from");
            for (int step = 0; step <= levels; step++) begin
                level = low + (high - low) * step / levels;
                convert(level, code);
                $display("ramp %0.9f %0d", level, code);
            end
        end else if ($value$plusargs("vin=%f", level)) begin
            convert(level, code);
            $display("model_code = %0d", code);
        end else
            $fatal(1, "model: give +vin=V or +ramp=N");
        $finish(0);
    end

endmodule
