`timescale 1ns/1ps

module ennbisect_analog_tb;

    localparam real LSB = 1.5 / 256;
    localparam real PEDESTAL = -0.6 * LSB;     // of model_wake.params
    localparam realtime WAKE = 300.0;

    logic       CLK = 1'b1;
    logic       SAMPLE = 1'b1;
    logic       DAC_RST = 1'b1;
    logic       PD = 1'b1;
    logic [7:0] B = 8'd0;
    logic       HL, HR;
    real        VIN = 0.0;
    int         failures = 0;

    ennbisect_analog #(.PARAMS("tests/cases/model_wake.params")) analog (
        .VIN(VIN), .CLK(CLK), .SAMPLE(SAMPLE), .DAC_RST(DAC_RST), .B(B), .PD(PD),
        .HL(HL), .HR(HR)
    );

    always #50 CLK = ~CLK;

    task automatic check(input logic condition, input string message);
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL at %0t: %s", $time, message);
        end
    endtask

    task automatic expect_outputs(input logic [1:0] expected, input string where);
        check({HL, HR} === expected, $sformatf("HL HR %b%b %s, expected %b", HL, HR, where, expected));
    endtask

    function automatic bit near(input real value, input real target);
        return value - target < 1e-12 && target - value < 1e-12;
    endfunction

    initial begin
        realtime fell;

        // power-down
        VIN = 100.0 * LSB;
        repeat (3) begin
            @(negedge CLK) #1 expect_outputs(2'b00, "after a falling edge in power-down");
            @(posedge CLK) #10 expect_outputs(2'b00, "in a high half in power-down");
        end

        // sampler and DAC
        check(near(analog.VHOLD, VIN), "VHOLD tracks VIN while SAMPLE is high");
        check(near(analog.VDAC, 0.0), "VDAC while DAC_RST is high");
        B = 8'd100;
        #1 check(near(analog.VDAC, 0.0), "VDAC follows B while DAC_RST is high");
        DAC_RST = 1'b0;
        #1 check(near(analog.VDAC, 100.0 * LSB), $sformatf("VDAC %g at code 100", analog.VDAC));
        VIN = 100.3 * LSB;
        #1 SAMPLE = 1'b0;
        #1 check(near(analog.VHOLD, 100.3 * LSB + PEDESTAL), $sformatf("held %g", analog.VHOLD / LSB));
        VIN = 1.5;
        #1 check(near(analog.VHOLD, 100.3 * LSB + PEDESTAL), "VHOLD moved with VIN in hold");

        // wake-up
        @(negedge CLK) #20 PD = 1'b0;
        fell = $realtime;
        while ($realtime < fell + WAKE - 2.0) begin
            #2 expect_outputs(2'b00, "before wake_ns");
        end

        // decisions at the falling edge, unknown while the latches are equalized
        @(negedge CLK) #1 expect_outputs(2'b10, "at 99.7 LSB against code 100");
        @(posedge CLK) #1 expect_outputs(2'b10, "1 ns after the rising edge");
        #9 expect_outputs(2'bxx, "10 ns after the rising edge");
        B = 8'd99;
        @(negedge CLK) #1 expect_outputs(2'b11, "at 99.7 LSB against code 99");
        B = 8'd101;
        @(posedge CLK);
        @(negedge CLK) #1 expect_outputs(2'b00, "at 99.7 LSB against code 101");
        #20 PD = 1'b1;
        #0.1 expect_outputs(2'b00, "at once after PD rises");
        @(posedge CLK) #10 expect_outputs(2'b00, "in power-down after decisions");

        $display("model timing failures = %0d", failures);
        if (failures > 0)
            $stop(0);
        $finish(0);
    end

endmodule
