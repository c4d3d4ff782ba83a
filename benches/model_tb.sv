// FIR-DAC model testbench

`timescale 1ns / 1ps

module model_tb;

    localparam real PERIOD = 81.380208;

    logic clk = 0;
    logic din = 0;
    logic mute = 0;
    logic [6:0] trim;
    real outp, outn;

    string bits_path, parameters_path;
    int code, file, clock, status;
    int mute_clock = -1, mute_high_clock = -1, release_clock = -1, release_high_clock = -1;
    bit ended = 0;
    byte bit_char;

    firdac #(.PARAMETERS("")) dut (.clk, .din, .mute, .trim, .outp, .outn);

    // Take the bit file, the parameter file, the trim code and the clocks that change mute
    initial begin
        if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "model_tb: no +bits=FILE");
        if (!$value$plusargs("trim=%d", code)) code = 64;
        void'($value$plusargs("mute=%d", mute_clock));
        void'($value$plusargs("mute_high=%d", mute_high_clock));
        void'($value$plusargs("release=%d", release_clock));
        void'($value$plusargs("release_high=%d", release_high_clock));
        if (code < 0 || code > 127) $fatal(1, "model_tb: trim code %0d is outside 0 to 127", code);
        trim = code[6:0];
        file = $fopen(bits_path, "r");
        if (file == 0) $fatal(1, "model_tb: cannot read the bit file %s", bits_path);
    end

    // Run the clock
    always #(PERIOD / 2) clk = ~clk;

    // Set mute and print the outputs 1 ns later, in the same half clock
    task automatic set_mute(input logic level);
        mute = level;
        #1 $display("probe %0d %b %b %.9f %.9f", clock - 1, mute, clk, outp, outn);
    endtask

    // Raise or release mute a quarter clock after the edge that follows sample N
    always @(negedge clk) begin
        #(PERIOD / 4);
        if (clock == mute_clock + 1) set_mute(1);
        if (clock == release_clock + 1) set_mute(0);
    end

    always @(posedge clk) begin
        #(PERIOD / 4);
        if (clock == mute_high_clock + 1) set_mute(1);
        if (clock == release_high_clock + 1) set_mute(0);
    end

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
