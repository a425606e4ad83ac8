// Conversions of the control RTL around the analog model, with the convert bench's sequence.
`timescale 1ns/1ps

module ennbisect_model;

    localparam realtime PERIOD = 100.0;
    localparam realtime FRAME  = 1200.0;   // one conversion, from the reset pulse on
    localparam realtime LAST   = 1150.0;   // end of the convert bench's transient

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

    // RUNS
    // +vin=V gives one conversion. +ramp=N converts N + 1 levels from 0 to
    // VREF, or from +from=V to +to=V, and prints each level with its code.
    initial begin
        real level, low, high;
        int code, levels;

        wait (analog.ready);
        if ($value$plusargs("ramp=%d", levels)) begin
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
