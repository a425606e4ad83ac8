`timescale 1ns/1ps

module ennbisect_control_reset_tb;

    localparam int PERIOD = 100;
    parameter int SETTLE = 1;   // check delay after a clock edge, ns

    logic       CLK = 1'b0;
    logic       RST_N = 1'b1;
    logic       PD = 1'b0;
    logic       START = 1'b0;
    logic       HL = 1'b0;
    logic       HR = 1'b0;
    logic       SAMPLE, DAC_RST, EOC, BUSY;
    logic [7:0] B, D;
    logic [19:0] outputs, unknown;

    ennbisect_control dut (
        .CLK(CLK), .RST_N(RST_N), .PD(PD), .START(START), .HL(HL), .HR(HR),
        .SAMPLE(SAMPLE), .DAC_RST(DAC_RST), .B(B), .D(D), .EOC(EOC), .BUSY(BUSY)
    );

    assign outputs = {SAMPLE, DAC_RST, B, D, EOC, BUSY};

    always #(PERIOD / 2) CLK = ~CLK;

    // Marks every output bit that reads x or z at this moment.
    task automatic sample_outputs(input string where);
        for (int bit_index = 0; bit_index < 20; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                if (!unknown[bit_index])
                    $display("unknown output bit %0d %s", bit_index, where);
                unknown[bit_index] = 1'b1;
            end
    endtask

    initial begin
        int count;

        unknown = '0;

        // reset before any clock edge
        #(PERIOD / 4) RST_N = 1'b0;
        #SETTLE sample_outputs("in reset");

        // reset held over clock edges
        repeat (2) @(posedge CLK);
        #SETTLE sample_outputs("in reset after clocks");

        // released and idle
        @(negedge CLK) RST_N = 1'b1;
        repeat (3) begin
            @(posedge CLK);
            #SETTLE sample_outputs("after release");
        end

        count = 0;
        for (int bit_index = 0; bit_index < 20; bit_index++)
            count += unknown[bit_index];
        $display("unknown_outputs = %0d", count);
        if (count > 0)
            $stop(0);
        $finish(0);
    end

endmodule
