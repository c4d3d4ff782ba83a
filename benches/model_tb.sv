// FIR-DAC model testbench

`timescale 1ns / 1ps

module model_tb;

    localparam real PERIOD = 81.380208;

    logic clk = 0;
    logic din = 0;
    logic [6:0] trim;
    real outp, outn;

    string bits_path, parameters_path;
    int code, file, clock, status;
    bit ended = 0;
    byte bit_char;

    firdac #(.PARAMETERS("")) dut (.clk, .din, .trim, .outp, .outn);

    // Take the bit file, the parameter file and the trim code
    initial begin
        if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "model_tb: no +bits=FILE");
        if (!$value$plusargs("trim=%d", code)) code = 64;
        if (code < 0 || code > 127) $fatal(1, "model_tb: trim code %0d is outside 0 to 127", code);
        trim = code[6:0];
        file = $fopen(bits_path, "r");
        if (file == 0) $fatal(1, "model_tb: cannot read the bit file %s", bits_path);
    end

    // Run the clock
    always #(PERIOD / 2) clk = ~clk;

    // Print the settled outputs, then launch the next bit at the rising edge
    always @(posedge clk) begin
        $display("sample %0d %.9f %.9f", clock, outp, outn);
        bit_char = 0;
        while (!ended && bit_char != "0" && bit_char != "1") begin
            status = $fgetc(file);
            if (status < 0 || $feof(file)) begin
                ended = 1;
            end else begin
                bit_char = status[7:0];
                if (bit_char != "0" && bit_char != "1" && bit_char != " " && bit_char != "\n")
                    $fatal(1, "model_tb: the bit file holds '%c'", bit_char);
            end
        end

        // Stop after the last bit, or launch it
        if (ended) begin
            $display("end %0d", clock);
            $finish;
        end else begin
            din <= (bit_char == "1");
            clock++;
        end
    end

endmodule
