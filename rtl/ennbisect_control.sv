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
    logic [2:0] step;       // decisions taken so far
    logic       pd_set;
    logic       pd_hold;    // PD high at the last falling edge of CLK or since

    // DECISION
    logic       found, top_code, last_step, start_taken, deciding, finish;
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

        start_taken = !BUSY && START && !pd_hold;

        // The output stages clamp HL and HR low on separate paths, and a pair
        // clamped on one side reads as found. pd_hold reaches BUSY only
        // through two flops, so PD itself blocks every decision. Its path to
        // D and EOC must stay shorter than HL's and HR's, so that it blocks
        // ahead of the clamp. A rising edge close to PD then takes either the
        // unclamped decision or none.
        deciding = BUSY && !PD;
        finish   = deciding && (found || top_code || last_step);
    end

    // WAKE-UP AND ABORT
    // A PD pulse between two rising edges collapses the bias and clamps the
    // output stages, so PD sets pd_hold asynchronously however short it is,
    // and pd_hold holds the conversion registers in reset. Only a falling edge
    // that sees PD low clears it, so a START is taken only if PD was low at
    // the falling edge before it, and the comparator gets at least half a
    // clock plus the first high half before the first decision.
    //
    // PD falling close to a falling edge can leave pd_hold metastable on the
    // release of its set. The conversion registers hold their reset values
    // then, and no rising edge reads pd_hold for half a clock, which is ample
    // time to resolve. RST_N sets it as well, so the conversion registers
    // leave reset at a falling edge too. A glitch on pd_set can only set the
    // flop, which at worst aborts a conversion or delays a start by a clock.
    assign pd_set = PD || !RST_N;

    always_ff @(negedge CLK or posedge pd_set) begin
        if (pd_set)
            pd_hold <= 1'b1;
        else
            pd_hold <= 1'b0;
    end

    // CONVERSION REGISTERS
    always_ff @(posedge CLK or posedge pd_hold) begin
        if (pd_hold) begin
            SAMPLE  <= 1'b1;
            DAC_RST <= 1'b1;
            B       <= 8'd0;
            BUSY    <= 1'b0;
            left    <= 8'd0;
            right   <= 8'd0;
            step    <= 3'd0;
        end else if (!BUSY) begin
            // The first midpoint goes out with DAC_RST falling. The DAC
            // delays its bottom plates behind DAC_RST, so the top plates are
            // released first and the first decision still gets a whole clock.
            if (start_taken) begin
                SAMPLE  <= 1'b0;
                DAC_RST <= 1'b0;
                B       <= 8'd127;
                BUSY    <= 1'b1;
                left    <= 8'd0;
                right   <= 8'd255;
                step    <= 3'd0;
            end
        end else if (finish) begin
            SAMPLE  <= 1'b1;
            DAC_RST <= 1'b1;
            B       <= 8'd0;
            BUSY    <= 1'b0;
        end else if (deciding) begin
            left  <= left_next;
            right <= right_next;
            B     <= sum_next[8:1];
            step  <= step + 3'd1;
        end
    end

    // RESULT
    // RST_N alone clears D and EOC, so an abort keeps the last code with EOC
    // low. PD, and BUSY once it has fallen, hold finish low in an abort.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            D   <= 8'd0;
            EOC <= 1'b0;
        end else if (start_taken) begin
            EOC <= 1'b0;
        end else if (finish) begin
            D   <= top_code ? 8'd255 : B;
            EOC <= 1'b1;
        end
    end

endmodule
