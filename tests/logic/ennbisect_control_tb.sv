`timescale 1ns/1ps

module ennbisect_control_tb;

    localparam int PERIOD = 100;
    parameter int SETTLE = 1;   // check delay after a clock edge, ns

    // Levels are in thousandths of an LSB. The model takes them in volts,
    // and every threshold of the ideal window is still exact there.
    localparam real LSB = 1.5 / 256;
    localparam int IDEAL    = 0;
    localparam int ALL_LOW  = 1;    // HL low, HR high
    localparam int ALL_HIGH = 2;    // HL and HR high
    localparam int SWAPPED  = 3;    // L and R thresholds swapped, never a hit
    localparam int SKEWED   = 4;    // ideal, with HL and HR clamped apart after PD

    logic       CLK = 1'b0;
    logic       RST_N = 1'b0;
    logic       PD = 1'b0;
    logic       START = 1'b0;
    logic       HL, HR;
    logic       SAMPLE, DAC_RST, EOC, BUSY;
    logic [7:0] B, D;
    logic [4:0] window_hl, window_hr;
    real        VIN = 0.0;

    int level = 0;
    int mode = IDEAL;
    int index = 0;
    int failures = 0;
    int reference_mid [0:7];
    int wake_phases [6] = '{2, 25, 45, 55, 75, 98};   // ns after a rising edge
    int race_edges [7]  = '{1, 1, 4, 4, 8, 8, 8};
    int race_levels [7] = '{200000, 127000, 240000, 239000, 255000, 200000, 0};
    int race_offsets = 0;
    int race_trials = 0;
    int race_aborts = 0;
    int race_codes = 0;

    ennbisect_control dut (
        .CLK(CLK), .RST_N(RST_N), .PD(PD), .START(START), .HL(HL), .HR(HR),
        .SAMPLE(SAMPLE), .DAC_RST(DAC_RST), .B(B), .D(D), .EOC(EOC), .BUSY(BUSY)
    );

    always #(PERIOD / 2) CLK = ~CLK;

    // WINDOWS
    // One analog model a parameter file, and the mode picks the one whose
    // decisions reach the control.
    ennbisect_analog #(.PARAMS("tests/cases/model_ideal.params")) ideal (
        .VIN(VIN), .CLK(CLK), .SAMPLE(SAMPLE), .DAC_RST(DAC_RST), .B(B), .PD(PD),
        .HL(window_hl[IDEAL]), .HR(window_hr[IDEAL])
    );

    ennbisect_analog #(.PARAMS("tests/cases/model_window_low.params")) all_low (
        .VIN(VIN), .CLK(CLK), .SAMPLE(SAMPLE), .DAC_RST(DAC_RST), .B(B), .PD(PD),
        .HL(window_hl[ALL_LOW]), .HR(window_hr[ALL_LOW])
    );

    ennbisect_analog #(.PARAMS("tests/cases/model_window_high.params")) all_high (
        .VIN(VIN), .CLK(CLK), .SAMPLE(SAMPLE), .DAC_RST(DAC_RST), .B(B), .PD(PD),
        .HL(window_hl[ALL_HIGH]), .HR(window_hr[ALL_HIGH])
    );

    ennbisect_analog #(.PARAMS("tests/cases/model_thresholds_swapped.params")) swapped (
        .VIN(VIN), .CLK(CLK), .SAMPLE(SAMPLE), .DAC_RST(DAC_RST), .B(B), .PD(PD),
        .HL(window_hl[SWAPPED]), .HR(window_hr[SWAPPED])
    );

    // SKEWED CLAMPS
    // The output stages clamp HL and HR on separate paths, so each is forced
    // low after its own delay from PD, and the model sees PD once both are.
    realtime clamp_hl = 0.0;
    realtime clamp_hr = 0.0;
    logic    pd_hl = 1'b0;
    logic    pd_hr = 1'b0;
    logic    pd_both = 1'b0;
    logic    skewed_hl, skewed_hr;

    always @(PD) begin
        pd_hl <= #(clamp_hl) PD;
        pd_hr <= #(clamp_hr) PD;
        pd_both <= #(clamp_hl > clamp_hr ? clamp_hl : clamp_hr) PD;
    end

    ennbisect_analog #(.PARAMS("tests/cases/model_ideal.params")) skewed (
        .VIN(VIN), .CLK(CLK), .SAMPLE(SAMPLE), .DAC_RST(DAC_RST), .B(B), .PD(pd_both),
        .HL(skewed_hl), .HR(skewed_hr)
    );

    assign window_hl[SKEWED] = pd_hl ? 1'b0 : skewed_hl;
    assign window_hr[SKEWED] = pd_hr ? 1'b0 : skewed_hr;

    always @(level) VIN = level * LSB / 1000.0;
    always_comb {HL, HR} = {window_hl[mode], window_hr[mode]};

    // The window that each model's parameters describe, in thousandths of an LSB.
    function automatic logic [1:0] window(input int window_mode, input int vin, input int mid);
        case (window_mode)
            IDEAL, SKEWED: return {vin > mid * 1000 - 500, vin > mid * 1000 + 500};
            ALL_LOW:       return 2'b01;
            ALL_HIGH:      return 2'b11;
            default:       return {vin > mid * 1000 + 500, vin > mid * 1000 - 500};
        endcase
    endfunction

    // REFERENCE
    task automatic reference(input int window_mode, input int vin,
                             output int code, output int decisions);
        int low, high, mid;
        logic [1:0] answer;
        low = 0;
        high = 255;
        code = -1;
        decisions = 0;
        for (int step = 0; step < 8 && code < 0; step++) begin
            mid = (low + high) / 2;
            reference_mid[step] = mid;
            answer = window(window_mode, vin, mid);
            decisions = step + 1;
            if (answer == 2'b10)
                code = mid;
            else if (answer == 2'b11 && mid == 254)
                code = 255;
            else if (answer[1])
                low = mid;
            else
                high = mid;
        end
        if (code < 0)
            code = mid;
    endtask

    function automatic int ideal_code(input int vin);
        int code;
        code = (vin + 499) / 1000;
        return (code > 255) ? 255 : code;
    endfunction

    task automatic check(input logic condition, input string message);
        if (condition !== 1'b1) begin
            failures++;
            if (failures <= 20)
                $display("FAIL at %0t: %s", $time, message);
        end
    endtask

    task automatic check_idle(input string where);
        check(SAMPLE === 1'b1 && DAC_RST === 1'b1 && B === 8'd0 && BUSY === 1'b0,
              $sformatf("idle outputs %s (SAMPLE %b DAC_RST %b B %0d BUSY %b)",
                        where, SAMPLE, DAC_RST, B, BUSY));
    endtask

    // Pulses RST_N a quarter clock after an edge and checks that D and EOC clear.
    task automatic pulse_reset(input string where);
        #(PERIOD / 4) RST_N = 1'b0;
        #SETTLE;
        check_idle($sformatf("after RST_N %s", where));
        check(D === 8'd0 && EOC === 1'b0, $sformatf("RST_N %s left D %0d EOC %b", where, D, EOC));
        @(negedge CLK) RST_N = 1'b1;
    endtask

    // Raises START for one edge at the given level and returns after E0.
    task automatic begin_conversion(input int vin, input int window_mode);
        @(negedge CLK);
        level = vin;
        mode = window_mode;
        START = 1'b1;
        @(posedge CLK);
        #SETTLE START = 1'b0;
    endtask

    // CONVERSION
    // Raises START at a falling edge and returns SETTLE ns after the end edge.
    // With hold_start, START stays high so the next call starts at once.
    // With busy_start, START stays high through the fifth decision.
    time start_time, end_time;

    task automatic convert(input int vin, input int window_mode, input bit hold_start,
                           input bit busy_start, output int code, output int decisions);
        int expected_code, expected_decisions;

        reference(window_mode, vin, expected_code, expected_decisions);

        @(negedge CLK);
        level = vin;
        mode = window_mode;
        index = 0;
        START = 1'b1;

        @(posedge CLK);
        start_time = $time;
        #SETTLE;
        check(BUSY === 1'b1 && SAMPLE === 1'b0 && DAC_RST === 1'b0 && EOC === 1'b0
              && B === 8'd127, $sformatf("state after the start edge at level %0d", vin));
        if (!hold_start && !busy_start)
            START = 1'b0;

        decisions = 0;
        while (BUSY === 1'b1 && decisions < 12) begin
            check(B === reference_mid[index[2:0]] && SAMPLE === 1'b0 && DAC_RST === 1'b0,
                  $sformatf("midpoint %0d before decision %0d at level %0d, expected %0d",
                            B, decisions + 1, vin, reference_mid[index[2:0]]));
            @(posedge CLK);
            decisions++;
            #SETTLE;
            index++;
            if (busy_start && index == 5 && !hold_start)
                START = 1'b0;
        end
        end_time = $time - SETTLE;

        code = int'(D);
        check(BUSY === 1'b0 && EOC === 1'b1,
              $sformatf("end state at level %0d (BUSY %b EOC %b)", vin, BUSY, EOC));
        check_idle($sformatf("after the end at level %0d", vin));
        check(code == expected_code,
              $sformatf("level %0d mode %0d gave code %0d, expected %0d",
                        vin, window_mode, code, expected_code));
        check(decisions == expected_decisions,
              $sformatf("level %0d mode %0d took %0d decisions, expected %0d",
                        vin, window_mode, decisions, expected_decisions));
        if (window_mode == IDEAL)
            check(code == ideal_code(vin),
                  $sformatf("level %0d gave code %0d, ideal %0d", vin, code, ideal_code(vin)));
    endtask

    // WAKE-UP
    // Leaves power-down phase ns after a rising edge with START raised at the
    // same moment, and checks that the conversion starts at the first rising
    // edge after a falling edge that saw PD low, then runs it to the end.
    task automatic wake(input int vin, input int phase);
        int late_edges, edges, code, expected_code, expected_decisions;

        reference(IDEAL, vin, expected_code, expected_decisions);
        late_edges = (phase < PERIOD / 2) ? 0 : 1;

        @(posedge CLK);
        #phase;
        level = vin;
        mode = IDEAL;
        index = 0;
        PD = 1'b0;
        START = 1'b1;

        repeat (late_edges) begin
            @(posedge CLK);
            #SETTLE check_idle($sformatf("at the first edge after PD fell %0d ns past an edge", phase));
        end
        @(posedge CLK);
        #SETTLE;
        check(BUSY === 1'b1 && SAMPLE === 1'b0 && DAC_RST === 1'b0 && B === 8'd127,
              $sformatf("no start %0d edges after PD fell %0d ns past an edge", late_edges + 1, phase));
        START = 1'b0;

        edges = 0;
        while (BUSY === 1'b1 && edges < 12) begin
            @(posedge CLK);
            edges++;
            #SETTLE;
        end
        code = int'(D);
        check(EOC === 1'b1 && code == expected_code && edges == expected_decisions,
              $sformatf("wake-up at phase %0d gave code %0d in %0d decisions, expected %0d in %0d",
                        phase, code, edges, expected_code, expected_decisions));
        check_idle($sformatf("after the wake-up conversion at phase %0d", phase));

        @(negedge CLK) PD = 1'b1;
    endtask

    // SHORT PD PULSE
    // Pulses PD for 20 ns inside one half of CLK before a decision of a
    // conversion that would run all eight, while no edge sees PD high. The
    // conversion must stop with D kept and no EOC, and the next one must work.
    task automatic pd_pulse(input int decision, input bit high_half);
        int code, decisions, kept;
        string half, where;

        half = high_half ? "high" : "low";
        where = $sformatf("a PD pulse in the %s half before decision %0d", half, decision);
        convert(20000 + decision * 1000, IDEAL, 1'b0, 1'b0, code, decisions);
        kept = code;

        begin_conversion(180000 + decision * 1000, SWAPPED);
        repeat (decision - 1) @(posedge CLK);
        if (!high_half)
            @(negedge CLK);
        #15 PD = 1'b1;
        #20 PD = 1'b0;

        @(posedge CLK);
        #SETTLE;
        check_idle($sformatf("after %s", where));
        check(EOC === 1'b0 && D === 8'(kept),
              $sformatf("%s left EOC %b D %0d, expected D %0d", where, EOC, D, kept));
        repeat (10) begin
            @(posedge CLK);
            #SETTLE check(EOC === 1'b0 && BUSY === 1'b0 && D === 8'(kept),
                          $sformatf("EOC %b BUSY %b D %0d after %s", EOC, BUSY, D, where));
        end

        convert(230000 - decision * 1000, IDEAL, 1'b0, 1'b0, code, decisions);
    endtask

    // PD RACING A DECISION
    // Raises PD offset ns before the given decision edge with the clamps
    // skewed, and holds it for three clocks. The conversion must abort with D
    // kept and EOC low, or end at that edge with the code that the unclamped
    // decisions give.
    task automatic pd_race(input int decision, input int vin, input realtime offset);
        int code, decisions, kept, expected_code, expected_decisions;
        bit aborted, ended;
        logic [7:0] code_after;
        logic eoc_after;
        string where;

        reference(IDEAL, vin, expected_code, expected_decisions);
        check(decision <= expected_decisions,
              $sformatf("level %0d ends before decision %0d", vin, decision));
        kept = (vin / 1000 + 101) % 256;
        convert(kept * 1000, SKEWED, 1'b0, 1'b0, code, decisions);
        where = $sformatf("PD %0.1f ns before decision %0d at level %0d (HL clamp %0.1f ns, HR %0.1f ns)",
                          offset, decision, vin, clamp_hl, clamp_hr);

        begin_conversion(vin, SKEWED);
        #(decision * PERIOD - SETTLE - offset) PD = 1'b1;
        #(offset + SETTLE);
        aborted = EOC === 1'b0 && D === 8'(kept);
        ended = EOC === 1'b1 && D === 8'(expected_code) && decision == expected_decisions;
        check(aborted || ended, $sformatf("%s left EOC %b D %0d, expected D %0d with EOC low or D %0d",
                                          where, EOC, D, kept, expected_code));
        check_idle($sformatf("after %s", where));
        race_aborts += aborted;
        race_codes += ended;
        code_after = D;
        eoc_after = EOC;

        repeat (3) begin
            @(posedge CLK);
            #SETTLE check(EOC === eoc_after && BUSY === 1'b0 && D === code_after,
                          $sformatf("EOC %b BUSY %b D %0d with PD held after %s", EOC, BUSY, D, where));
        end
        @(negedge CLK) PD = 1'b0;
    endtask

    // TESTS
    initial begin
        int code, decisions, total, most, previous;

        $timeformat(-9, 0, " ns", 0);

        // reset
        #(PERIOD + 20);
        check_idle("in reset");
        check(D === 8'd0 && EOC === 1'b0, "D and EOC in reset");
        RST_N = 1'b1;
        repeat (2) @(posedge CLK);
        #SETTLE check_idle("after reset");

        // every code centre
        total = 0;
        most = 0;
        for (int k = 0; k < 256; k++) begin
            convert(k * 1000, IDEAL, 1'b0, 1'b0, code, decisions);
            check(code == k, $sformatf("code centre %0d gave %0d", k, code));
            total += decisions;
            if (decisions > most)
                most = decisions;
        end
        check(most <= 8, $sformatf("%0d decisions at a code centre", most));
        check(total == 1801, $sformatf("%0d decisions over the code centres, expected 1801", total));
        $display("decisions_max = %0d", most);
        $display("decisions_mean = %0.3f", total / 256.0);

        // levels beside every threshold and above full scale
        for (int k = 0; k < 256; k++) begin
            convert(k * 1000 + 499, IDEAL, 1'b0, 1'b0, code, decisions);
            convert(k * 1000 + 500, IDEAL, 1'b0, 1'b0, code, decisions);
            convert(k * 1000 + 501, IDEAL, 1'b0, 1'b0, code, decisions);
        end
        convert(256000, IDEAL, 1'b0, 1'b0, code, decisions);
        check(code == 255, "full scale");

        // 255 rule and timeout
        convert(0, ALL_HIGH, 1'b0, 1'b0, code, decisions);
        check(code == 255 && decisions == 8, $sformatf("all high gave %0d in %0d", code, decisions));
        convert(0, ALL_LOW, 1'b0, 1'b0, code, decisions);
        check(code == 0 && decisions == 8, $sformatf("all low gave %0d in %0d", code, decisions));
        convert(170000, SWAPPED, 1'b0, 1'b0, code, decisions);
        check(code == 170 && decisions == 8, $sformatf("alternating gave %0d in %0d", code, decisions));

        // timeout at every code centre and between codes
        for (int k = 0; k < 256; k++) begin
            convert(k * 1000, SWAPPED, 1'b0, 1'b0, code, decisions);
            check(decisions == 8, $sformatf("swapped window at %0d took %0d decisions", k, decisions));
            convert(k * 1000 + 300, SWAPPED, 1'b0, 1'b0, code, decisions);
            check(decisions == 8, $sformatf("swapped window at %0d.3 took %0d decisions", k, decisions));
        end

        // back-to-back conversions with START held high
        for (int n = 0; n < 3; n++) begin
            previous = end_time;
            convert(64000 + n * 37000, IDEAL, 1'b1, 1'b0, code, decisions);
            if (n > 0)
                check(start_time - previous == PERIOD,
                      $sformatf("%0t ns of tracking between back-to-back conversions",
                                start_time - previous));
        end
        @(posedge CLK);
        #SETTLE check(BUSY === 1'b1, "conversion after START held high");
        START = 1'b0;
        while (BUSY === 1'b1)
            @(posedge CLK) #SETTLE;

        // START while busy
        convert(0, IDEAL, 1'b0, 1'b1, code, decisions);
        repeat (3) begin
            @(posedge CLK);
            #SETTLE check_idle("after a conversion with START held while busy");
        end

        // PD abort keeps D
        convert(100000, IDEAL, 1'b0, 1'b0, code, decisions);
        begin_conversion(200000, IDEAL);
        repeat (3) @(posedge CLK);
        @(negedge CLK) PD = 1'b1;
        @(posedge CLK);
        #SETTLE;
        check_idle("after a PD abort");
        check(EOC === 1'b0 && D === 8'd100, $sformatf("PD abort left EOC %b D %0d", EOC, D));

        // PD in idle
        @(negedge CLK) START = 1'b1;
        repeat (3) begin
            @(posedge CLK);
            #SETTLE check_idle("with PD and START high");
        end
        @(negedge CLK);
        START = 1'b0;
        PD = 1'b0;
        convert(200000, IDEAL, 1'b0, 1'b0, code, decisions);

        // RST_N clears D, in idle and during a conversion
        @(posedge CLK);
        pulse_reset("in idle");
        convert(37000, IDEAL, 1'b0, 1'b0, code, decisions);
        begin_conversion(150000, IDEAL);
        repeat (2) @(posedge CLK);
        pulse_reset("in a conversion");
        convert(150000, IDEAL, 1'b0, 1'b0, code, decisions);

        // RST_N at every state, from E0 to the end edge
        for (int n = 0; n <= 8; n++) begin
            convert(60000 + n * 1000, IDEAL, 1'b0, 1'b0, code, decisions);
            begin_conversion(200000 + n * 1000, SWAPPED);
            repeat (n) begin
                @(posedge CLK);
                #SETTLE;
            end
            check(BUSY === (n < 8) && EOC === (n == 8),
                  $sformatf("state %0d edges after E0 (BUSY %b EOC %b)", n, BUSY, EOC));
            pulse_reset($sformatf("%0d edges after E0", n));
            convert(30000 + n * 1000, IDEAL, 1'b0, 1'b0, code, decisions);
        end

        // PD at every state keeps D and leaves EOC low
        for (int n = 0; n < 8; n++) begin
            convert(10000 + n * 1000, IDEAL, 1'b0, 1'b0, code, decisions);
            begin_conversion(200000 + n * 1000, SWAPPED);
            repeat (n) @(posedge CLK);
            @(negedge CLK) PD = 1'b1;
            @(posedge CLK);
            #SETTLE;
            check_idle($sformatf("after PD %0d edges after E0", n));
            check(EOC === 1'b0 && D === 8'(10 + n),
                  $sformatf("PD %0d edges after E0 left EOC %b D %0d", n, EOC, D));
            @(negedge CLK) PD = 1'b0;
            convert(220000 + n * 1000, IDEAL, 1'b0, 1'b0, code, decisions);
        end

        // PD pulses that no rising edge sees
        pd_pulse(1, 1'b0);
        pd_pulse(4, 1'b0);
        pd_pulse(8, 1'b0);
        pd_pulse(4, 1'b1);

        // wake-up at both halves of the clock
        @(negedge CLK) PD = 1'b1;
        foreach (wake_phases[n])
            wake(45000 + n * 1000, wake_phases[n]);
        @(negedge CLK) PD = 1'b0;
        convert(90000, IDEAL, 1'b0, 1'b0, code, decisions);

        // PD rising 0 to 2 ns before decision edges, each clamp first
        for (int skew = 0; skew < 2; skew++) begin
            clamp_hr = skew ? 0.4 : 0.2;
            clamp_hl = skew ? 0.2 : 0.4;
            foreach (race_edges[n])
                for (int tenths = 0; tenths <= 20; tenths++) begin
                    pd_race(race_edges[n], race_levels[n], tenths / 10.0);
                    race_trials++;
                    if (skew == 0 && n == 0)
                        race_offsets++;
                end
        end
        convert(90000, SKEWED, 1'b0, 1'b0, code, decisions);
        $display("pd_race_offsets = %0d", race_offsets);
        $display("pd_race_trials = %0d", race_trials);
        $display("pd_race_aborts = %0d", race_aborts);
        $display("pd_race_codes = %0d", race_codes);

        $display("failures = %0d", failures);
        if (failures > 0)
            $stop(0);
        $finish(0);
    end

    // WATCHDOG
    initial begin
        #(PERIOD * 100000);
        $display("FAIL: testbench timed out");
        $display("failures = %0d", failures + 1);
        $stop(0);
    end

endmodule
