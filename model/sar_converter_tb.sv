// Converter top of the real-number model: sar_logic around sar_model, one code per input.
`timescale 1ns / 1ps

module sar_converter_tb;

    localparam real HALF_PERIOD = 31.25;   // ns, 16 MHz
    localparam int  SPARE_CYCLES = 64;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp, sample, cmp_en, eoc;
    logic [8:0] up_p, dn_p, up_n, dn_n;
    logic [9:0] dout;
    real        vinp = 0.9;
    real        vinn = 0.9;

    real   inputs_p [$];
    real   inputs_n [$];
    int    next_input = 0;
    int    codes_written = 0;
    int    code_file;
    longint cycles = 0;
    string  input_path, code_path;

    sar_logic logic_core (
        .clk, .rst_n, .cmp, .sample, .cmp_en,
        .up_p, .dn_p, .up_n, .dn_n, .dout, .eoc
    );

    sar_model converter (
        .vinp, .vinn, .clk, .sample, .cmp_en,
        .up_p, .dn_p, .up_n, .dn_n, .cmp
    );

    // INPUTS
    // One conversion a line, "VINP VINN" in volts. '#' starts a comment.
    task automatic read_inputs(input string path);
        int    file, line_number;
        string line, word;
        real   positive, negative;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "sar_converter_tb: no input file at %s", path);
        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            word = "";
            if ($sscanf(line, "%s", word) < 1 || word.substr(0, 0) == "#")
                continue;
            if ($sscanf(line, "%g %g %s", positive, negative, word) != 2)
                $fatal(1, "sar_converter_tb: line %0d of %s is not two voltages: %s", line_number, path, line);
            inputs_p.push_back(positive);
            inputs_n.push_back(negative);
        end
        $fclose(file);
        if (inputs_p.size() == 0)
            $fatal(1, "sar_converter_tb: %s holds no input", path);
    endtask

    initial begin
        if (!$value$plusargs("inputs=%s", input_path))
            $fatal(1, "sar_converter_tb: give +inputs=FILE");
        if (!$value$plusargs("codes=%s", code_path))
            $fatal(1, "sar_converter_tb: give +codes=FILE");
        read_inputs(input_path);
        vinp = inputs_p[0];
        vinn = inputs_n[0];
        next_input = 1;
        code_file = $fopen(code_path, "w");
        if (code_file == 0)
            $fatal(1, "sar_converter_tb: cannot write %s", code_path);

        // Released between two falling edges, as in the transistor bench.
        rst_n = 1'b0;
        #270 rst_n = 1'b1;
    end

    // CLOCK
    always #HALF_PERIOD clk = !clk;

    always @(posedge clk) begin
        cycles++;
        if (cycles > 16 * (inputs_p.size() + 2) + SPARE_CYCLES)
            $fatal(1, "sar_converter_tb: %0d of %0d codes after %0d cycles",
                   codes_written, inputs_p.size(), cycles);
    end

    // NEXT INPUT
    // The level changes in the hold phase, after the model has sampled.
    always @(negedge sample)
        if (rst_n === 1'b1) begin
            #10;
            if (next_input < inputs_p.size()) begin
                vinp = inputs_p[next_input];
                vinn = inputs_n[next_input];
                next_input++;
            end
        end

    // CODES
    always @(posedge eoc) begin
        if ((^dout) === 1'bx)
            $fatal(1, "sar_converter_tb: code %0d is unknown (%b)", codes_written + 1, dout);
        $fdisplay(code_file, "%0d", dout);
        codes_written++;
        if (codes_written == inputs_p.size()) begin
            $fclose(code_file);
            $finish;
        end
    end

endmodule
