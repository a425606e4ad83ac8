// Ideal converter in place of the model runner, reading only vref.
module model_runner_stub;
    string params, line, keyword;
    real vin, vref, value;
    int file, code;
    bit found;

    initial begin
        if (!$value$plusargs("params=%s", params) || !$value$plusargs("vin=%f", vin))
            $fatal(1, "stub: give +params=FILE and +vin=V");
        file = $fopen(params, "r");
        if (file == 0)
            $fatal(1, "stub: cannot read %s", params);
        while ($fgets(line, file) > 0)
            if ($sscanf(line, "%s %f", keyword, value) == 2 && keyword == "vref") begin
                vref = value;
                found = 1'b1;
            end
        if (!found)
            $fatal(1, "stub: no vref in %s", params);

        code = int'($floor(vin * 256.0 / vref + 0.5));
        if (code > 255)
            code = 255;
        $display("model_code = %0d", code);
        $finish;
    end
endmodule
