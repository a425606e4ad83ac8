// Real-number model of the ennbisect analog level.
`timescale 1ns/1ps

module ennbisect_analog #(
    parameter string PARAMS = ""    // parameter file, else +params=FILE
) (
    input  real        VIN,
    input  logic       CLK,
    input  logic       SAMPLE,
    input  logic       DAC_RST,
    input  logic [7:0] B,
    input  logic       PD,
    output logic       HL,
    output logic       HR
);

    // The output stages are taken to keep the last decision for this long
    // after CLK rises. It is an assumption of the model, not a measured
    // figure, and short enough that a control sampling late reads unknowns.
    localparam realtime HOLD_NS = 5.0;

    localparam realtime NEVER = 1.0e30;
    localparam int ROWS = 64;       // most rows of a curve
    localparam int PEDESTAL = 0;    // VHOLD - VIN over VIN
    localparam int LEFT = 1;        // L threshold over VDAC
    localparam int RIGHT = 2;       // R threshold over VDAC

    real vref, dac_offset, wake_ns;
    real dac_weight [0:7];
    real curve_x [0:2][0:ROWS-1];
    real curve_y [0:2][0:ROWS-1];
    int  rows [0:2];
    bit  ready = 1'b0;              // parameters read

    real VHOLD, VDAC;
    real difference, left, right;
    realtime wake_time;             // outputs released from here on
    bit  wake_given = 1'b0;         // wake_ns read
    logic awake = 1'b1;
    logic latch_l = 1'b0;           // last decisions
    logic latch_r = 1'b0;
    logic equalized = 1'b0;         // latches shorted while CLK is high

    initial begin
        string file_name;

        file_name = PARAMS;
        if (file_name == "" && !$value$plusargs("params=%s", file_name))
            $fatal(1, "model: no parameter file, give +params=FILE");
        read_params(file_name);
        ready = 1'b1;
    end

    // SAMPLE AND HOLD
    always @(VIN or SAMPLE)
        if (SAMPLE === 1'b1)
            VHOLD = VIN;

    always @(negedge SAMPLE)
        VHOLD = VIN + interpolate(PEDESTAL, VIN);

    // CAPACITOR DAC
    // While DAC_RST is high the top plates are held at AVSS.
    always @(B or DAC_RST or ready) begin
        VDAC = dac_offset;
        for (int bit_index = 0; bit_index < 8; bit_index++)
            if (B[bit_index])
                VDAC += dac_weight[bit_index];
        if (DAC_RST !== 1'b0)
            VDAC = 0.0;
    end

    // WAKE-UP
    // wake_ns is the block run's figure: a decision read at a rising edge of
    // CLK that comes wake_ns or more after PD falls is right, and one read
    // earlier is the clamp's. So the latches decide at every falling edge
    // once PD is low, and the outputs stay low until wake_ns after PD fell. A
    // PD that is low from time zero counts as awake, as in the operating
    // point that the decks start from. Only a run through a wake-up needs
    // wake_ns.
    initial wake_time = 0.0;

    always @(PD) begin
        latch_l = 1'b0;
        latch_r = 1'b0;
        equalized = 1'b0;
        if (PD === 1'b0 && !wake_given)
            fail($sformatf("wake_ns is missing, and PD fell at %0.1f ns", $realtime));
        wake_time = (PD === 1'b0) ? $realtime + wake_ns : NEVER;
        awake = 1'b0;
    end

    // The outputs are released 10 ps early, so that a rising edge exactly
    // wake_ns after PD reads the latches and does not race the release. The
    // wait reads wake_time and not PD, so that it never starts on a PD edge
    // before the block above has moved wake_time.
    always begin
        wait (!awake && wake_time < NEVER);
        #(time_to(wake_time - 0.01));
        awake = (PD === 1'b0 && $realtime >= wake_time - 0.011);
    end

    function automatic real time_to(input realtime moment);
        return (moment > $realtime) ? moment - $realtime : 0.0;
    endfunction

    // WINDOW CORE
    // The offset divider's taps set the L and R thresholds, which are given
    // as VHOLD - VDAC at the DAC's level.
    always @(posedge CLK)
        if (PD === 1'b0)
            equalized <= #(HOLD_NS) 1'b1;

    always @(negedge CLK)
        if (PD === 1'b0) begin
            difference = VHOLD - VDAC;
            left  = interpolate(LEFT, VDAC);
            right = interpolate(RIGHT, VDAC);
            latch_l = difference > left;
            latch_r = difference > right;
            equalized = 1'b0;
        end

    // OUTPUT STAGES
    // Low in power-down and until wake_ns after it, unknown while the
    // latches are equalized.
    always_comb begin
        if (PD !== 1'b0 || !awake)
            {HL, HR} = 2'b00;
        else if (equalized)
            {HL, HR} = 2'bxx;
        else
            {HL, HR} = {latch_l, latch_r};
    end

    // INTERPOLATION
    // Linear between rows, and the end rows held beyond them.
    function automatic real interpolate(input int curve, input real x);
        int last;

        last = rows[curve] - 1;
        if (x <= curve_x[curve][0])
            return curve_y[curve][0];
        for (int row = 1; row <= last; row++)
            if (x <= curve_x[curve][row])
                return curve_y[curve][row - 1] + (curve_y[curve][row] - curve_y[curve][row - 1])
                       * (x - curve_x[curve][row - 1]) / (curve_x[curve][row] - curve_x[curve][row - 1]);
        return curve_y[curve][last];
    endfunction

    // PARAMETER FILE
    // Every error stops the run, because a model that fell back to a default
    // would give codes that look plausible.
    string params_file;
    int    params_line;

    task automatic read_params(input string file_name);
        int file, count, bit_index;
        string line, keyword, word1, word2, word3, extra;
        real value;
        bit seen_vref, seen_offset, seen_wake;
        bit weight_seen [0:7];

        params_file = file_name;
        params_line = 0;
        file = $fopen(file_name, "r");
        if (file == 0)
            $fatal(1, "model: cannot read the parameter file '%s'", file_name);

        while ($fgets(line, file) > 0) begin
            params_line++;
            count = $sscanf(line, "%s %s %s %s %s", keyword, word1, word2, word3, extra);
            if (count <= 0 || keyword[0] == "#")
                continue;
            if (keyword == "vref") begin
                words(count, 1, keyword);
                once(seen_vref, keyword);
                vref = number(word1);
                if (vref <= 0.0)
                    fail("vref must be positive");
            end else if (keyword == "dac_offset") begin
                words(count, 1, keyword);
                once(seen_offset, keyword);
                dac_offset = number(word1);
            end else if (keyword == "wake_ns") begin
                words(count, 1, keyword);
                once(seen_wake, keyword);
                wake_ns = number(word1);
                if (wake_ns < 0.0)
                    fail("wake_ns must not be negative");
            end else if (keyword == "dac_weight") begin
                words(count, 2, keyword);
                value = number(word1);
                if (value != $floor(value) || value < 0.0 || value > 7.0)
                    fail($sformatf("dac_weight bit '%s' is not 0 to 7", word1));
                bit_index = int'(value);
                if (weight_seen[bit_index])
                    fail($sformatf("dac_weight %0d is given twice", bit_index));
                weight_seen[bit_index] = 1'b1;
                dac_weight[bit_index] = number(word2);
            end else if (keyword == "pedestal") begin
                words(count, 2, keyword);
                add_row(PEDESTAL, number(word1), number(word2));
            end else if (keyword == "threshold") begin
                words(count, 3, keyword);
                add_row(LEFT, number(word1), number(word2));
                add_row(RIGHT, number(word1), number(word3));
            end else
                fail($sformatf("unknown item '%s'", keyword));
        end
        $fclose(file);

        params_line = 0;
        if (!seen_vref)
            fail("vref is missing");
        if (!seen_offset)
            fail("dac_offset is missing");
        wake_given = seen_wake;
        for (int bit_index = 0; bit_index < 8; bit_index++)
            if (!weight_seen[bit_index])
                fail($sformatf("dac_weight %0d is missing", bit_index));
        if (rows[PEDESTAL] < 2)
            fail($sformatf("%0d pedestal rows, two or more are needed", rows[PEDESTAL]));
        if (rows[LEFT] < 2)
            fail($sformatf("%0d threshold rows, two or more are needed", rows[LEFT]));
    endtask

    function automatic void add_row(input int curve, input real x, input real y);
        if (rows[curve] > 0 && x <= curve_x[curve][rows[curve] - 1])
            fail("rows must be in increasing order of their first value");
        if (rows[curve] == ROWS)
            fail($sformatf("more than %0d rows", ROWS));
        curve_x[curve][rows[curve]] = x;
        curve_y[curve][rows[curve]] = y;
        rows[curve]++;
    endfunction

    function automatic void words(input int count, input int numbers, input string keyword);
        if (count != numbers + 1)
            fail($sformatf("%s takes %0d numbers, the line has %0d", keyword, numbers, count - 1));
    endfunction

    task automatic once(inout bit seen, input string item);
        if (seen)
            fail($sformatf("%s is given twice", item));
        seen = 1'b1;
    endtask

    // A decimal number with an optional exponent. $sscanf alone would take
    // the leading digits of a word such as 1.5x, and reads inf and nan.
    function automatic real number(input string word);
        int position, digits, exponent_digits;
        real value;

        position = 0;
        digits = 0;
        exponent_digits = 1;
        if (word[position] == "+" || word[position] == "-")
            position++;
        while (position < word.len() && is_digit(word[position])) begin
            position++;
            digits++;
        end
        if (position < word.len() && word[position] == ".") begin
            position++;
            while (position < word.len() && is_digit(word[position])) begin
                position++;
                digits++;
            end
        end
        if (position < word.len() && (word[position] == "e" || word[position] == "E")) begin
            position++;
            if (position < word.len() && (word[position] == "+" || word[position] == "-"))
                position++;
            exponent_digits = 0;
            while (position < word.len() && is_digit(word[position])) begin
                position++;
                exponent_digits++;
            end
        end
        if (digits == 0 || exponent_digits == 0 || position != word.len()
                || $sscanf(word, "%f", value) != 1 || value - value != 0.0)
            fail($sformatf("'%s' is not a number", word));
        return value;
    endfunction

    function automatic bit is_digit(input byte character);
        return character >= "0" && character <= "9";
    endfunction

    function automatic void fail(input string message);
        if (params_line > 0)
            $fatal(1, "model: %s line %0d: %s", params_file, params_line, message);
        else
            $fatal(1, "model: %s: %s", params_file, message);
    endfunction

endmodule
