// Conversion control for the ennbisect interval-bisection ADC.
`timescale 1ns/1ps

module ennbisect_control (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       PD,
    input  logic       START,
    input  logic       HL,
    input  logic       HR,
    output logic       SAMPLE,
    output logic       DAC_RST,
    output logic [7:0] B,
    output logic [7:0] D,
    output logic       EOC,
    output logic       BUSY
);

    logic [7:0] left, right;
    logic [2:0] step;   // decisions taken so far
    logic       pd_at_fall; // PD at the last falling edge of CLK

    // DECISION
    logic       found, top_code, last_step;
    logic [7:0] left_next, right_next;
    logic [8:0] sum_next;

    always_comb begin
        found    = HL && !HR;
        top_code  = HL && HR && (B == 8'd254);
        last_step = (step == 3'd7);

        left_next  = left;
        right_next = right;
        if (HL && HR)
            left_next = B;
        else if (!HL)
            right_next = B;
        sum_next = {1'b0, left_next} + {1'b0, right_next};
    end

    // WAKE-UP
    // A START is taken only if PD was already low at the falling edge before
    // it. When PD falls in the last half clock before an edge, the conversion
    // starts one clock later, so the bias and the comparator have at least
    // half a clock plus the first high half before the first decision.
    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N)
            pd_at_fall <= 1'b1;
        else
            pd_at_fall <= PD;
    end

    // REGISTERS
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            SAMPLE  <= 1'b1;
            DAC_RST <= 1'b1;
            B       <= 8'd0;
            D       <= 8'd0;
            EOC     <= 1'b0;
            BUSY    <= 1'b0;
            left    <= 8'd0;
            right   <= 8'd0;
            step    <= 3'd0;
        end else if (!BUSY) begin
            // The first midpoint goes out with DAC_RST falling. The DAC
            // delays its bottom plates behind DAC_RST, so the top plates are
            // released first and the first decision still gets a whole clock.
            if (START && !PD && !pd_at_fall) begin
                SAMPLE  <= 1'b0;
                DAC_RST <= 1'b0;
                B       <= 8'd127;
                EOC     <= 1'b0;
                BUSY    <= 1'b1;
                left    <= 8'd0;
                right   <= 8'd255;
                step    <= 3'd0;
            end
        end else if (PD) begin
            // abort keeps D and leaves EOC low
            SAMPLE  <= 1'b1;
            DAC_RST <= 1'b1;
            B       <= 8'd0;
            BUSY    <= 1'b0;
        end else if (found || top_code || last_step) begin
            D       <= top_code ? 8'd255 : B;
            EOC     <= 1'b1;
            SAMPLE  <= 1'b1;
            DAC_RST <= 1'b1;
            B       <= 8'd0;
            BUSY    <= 1'b0;
        end else begin
            left  <= left_next;
            right <= right_next;
            B     <= sum_next[8:1];
            step  <= step + 3'd1;
        end
    end

endmodule
