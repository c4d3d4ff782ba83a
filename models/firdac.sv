// FIR-DAC real-number model

`timescale 1ns / 1ps

module firdac #(
    parameter PARAMETERS = "firdac.params"
) (
    input  logic       clk,
    input  logic       din,
    input  logic       mute,
    input  logic [6:0] trim,
    output real        outp,
    output real        outn
);

    localparam int TAPS = 20;
    localparam int TRIM_BITS = 7;
    localparam logic [6:0] READ_CODE = 7'd64;

    // The line's state in 50% frames, 255 of the 510 units on each side
    localparam logic [TAPS:1] MUTE_PATTERN = 20'b0011_1100_0011_1100_0011;

    // Hold the block figures from the parameter file
    real vdd;                          // supply, V
    real load_p, load_n;               // load resistors, Ohm
    real tap_current [1:TAPS];         // tail currents at code 64, A
    real base_units;                   // reference units with every trim bit low
    real bit_units [0:TRIM_BITS-1];    // units that each trim bit adds

    logic [TAPS:1] taps;
    logic muted;

    string line;
    string words[$];

    // Read the next line of a file, false at its end
    function automatic bit next_line(input int file);
        int character;
        byte letter;
        line = "";
        character = $fgetc(file);
        if (character < 0) return 0;
        while (character >= 0 && character != 10) begin
            letter = character[7:0];
            line = {line, string'(letter)};
            character = $fgetc(file);
        end
        return 1;
    endfunction

    // Split the line into its words, up to a comment
    function automatic void split();
        string word;
        bit comment;
        words.delete();
        word = "";
        comment = 0;
        for (int i = 0; i < line.len(); i++) begin
            if (line[i] == "#") comment = 1;
            if (!comment && line[i] != " " && line[i] != "\t" && line[i] != "\r") begin
                word = {word, line.substr(i, i)};
            end else if (word.len() > 0) begin
                words.push_back(word);
                word = "";
            end
        end
        if (word.len() > 0) words.push_back(word);
    endfunction

    // Tell a whole number from any other word
    function automatic bit is_whole(input string word);
        if (word.len() == 0) return 0;
        for (int i = 0; i < word.len(); i++)
            if (word[i] < "0" || word[i] > "9") return 0;
        return 1;
    endfunction

    // Tell a decimal number, with an optional sign and exponent, from any other word
    function automatic bit is_number(input string word);
        int i, digits;
        i = 0;
        digits = 0;
        if (i < word.len() && (word[i] == "+" || word[i] == "-")) i++;
        while (i < word.len() && word[i] >= "0" && word[i] <= "9") begin i++; digits++; end
        if (i < word.len() && word[i] == ".") begin
            i++;
            while (i < word.len() && word[i] >= "0" && word[i] <= "9") begin i++; digits++; end
        end
        if (digits == 0) return 0;
        if (i < word.len() && (word[i] == "e" || word[i] == "E")) begin
            i++;
            if (i < word.len() && (word[i] == "+" || word[i] == "-")) i++;
            if (i >= word.len()) return 0;
            while (i < word.len() && word[i] >= "0" && word[i] <= "9") i++;
        end
        return i == word.len();
    endfunction

    // Read "name value" and "name index value" lines, each name once
    task automatic read_parameters(input string path);
        int file, index, line_number;
        string name, number, text;
        real value;
        bit seen_vdd, seen_p, seen_n, seen_base;
        bit [TAPS:1] seen_tap;
        bit [TRIM_BITS-1:0] seen_bit;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "firdac: cannot read the parameter file %s", path);
        seen_vdd = 0;
        seen_p = 0;
        seen_n = 0;
        seen_base = 0;
        seen_tap = '0;
        seen_bit = '0;
        line_number = 0;
        while (next_line(file)) begin
            line_number++;
            split();
            if (words.size() > 0) begin
                name = words[0];
                index = 0;
                if (name == "tap" || name == "bit_units") begin
                    if (words.size() != 3) $fatal(1, "firdac: %s line %0d is garbled: %s", path, line_number, line);
                    number = words[1];
                    text = words[2];
                    if (!is_whole(number) || !is_number(text))
                        $fatal(1, "firdac: %s line %0d is garbled: %s", path, line_number, line);
                    index = number.atoi();
                end else begin
                    if (words.size() != 2) $fatal(1, "firdac: %s line %0d is garbled: %s", path, line_number, line);
                    text = words[1];
                    if (!is_number(text)) $fatal(1, "firdac: %s line %0d is garbled: %s", path, line_number, line);
                end
                value = text.atoreal();

                if (name == "vdd") begin
                    if (seen_vdd) $fatal(1, "firdac: %s repeats vdd", path);
                    vdd = value;
                    seen_vdd = 1;
                end else if (name == "load_p") begin
                    if (seen_p) $fatal(1, "firdac: %s repeats load_p", path);
                    load_p = value;
                    seen_p = 1;
                end else if (name == "load_n") begin
                    if (seen_n) $fatal(1, "firdac: %s repeats load_n", path);
                    load_n = value;
                    seen_n = 1;
                end else if (name == "base_units") begin
                    if (seen_base) $fatal(1, "firdac: %s repeats base_units", path);
                    base_units = value;
                    seen_base = 1;
                end else if (name == "tap") begin
                    if (index < 1 || index > TAPS) $fatal(1, "firdac: %s has no tap %0d", path, index);
                    if (seen_tap[index]) $fatal(1, "firdac: %s repeats tap %0d", path, index);
                    tap_current[index] = value;
                    seen_tap[index] = 1;
                end else if (name == "bit_units") begin
                    if (index >= TRIM_BITS) $fatal(1, "firdac: %s has no trim bit %0d", path, index);
                    if (seen_bit[index]) $fatal(1, "firdac: %s repeats trim bit %0d", path, index);
                    bit_units[index] = value;
                    seen_bit[index] = 1;
                end else begin
                    $fatal(1, "firdac: %s line %0d has an unknown name %s", path, line_number, name);
                end
            end
        end
        $fclose(file);

        // Refuse a file that leaves a figure out or gives one that is not positive
        if (!(seen_vdd && seen_p && seen_n && seen_base))
            $fatal(1, "firdac: %s lacks vdd, a load or base_units", path);
        if (seen_tap != '1) $fatal(1, "firdac: %s lacks a tap current", path);
        if (seen_bit != '1) $fatal(1, "firdac: %s lacks a trim bit", path);
        if (vdd <= 0 || load_p <= 0 || load_n <= 0 || base_units <= 0)
            $fatal(1, "firdac: %s has a supply, load or base that is not positive", path);
        for (int k = 1; k <= TAPS; k++)
            if (tap_current[k] <= 0) $fatal(1, "firdac: %s has tap %0d at %g A", path, k, tap_current[k]);
    endtask

    // Count the reference units, W(c) = base + the units of every set bit
    function automatic real units(input logic [6:0] code);
        real total;
        total = base_units;
        for (int bit_index = 0; bit_index < TRIM_BITS; bit_index++)
            if (code[bit_index] === 1'b1) total += bit_units[bit_index];
        return total;
    endfunction

    // Steer every tail, scaled by W(64)/W(c), into its load
    function automatic void settle();
        real scale, into_p, into_n;
        scale = units(READ_CODE) / units(trim);
        into_p = 0;
        into_n = 0;
        for (int k = 1; k <= TAPS; k++)
            if (taps[k]) into_n += tap_current[k];
            else into_p += tap_current[k];
        outp = vdd - load_p * scale * into_p;
        outn = vdd - load_n * scale * into_n;
    endfunction

    // Read the parameters, from +firdac_parameters=FILE where it is given
    initial begin : load
        string path;
        path = PARAMETERS;
        void'($value$plusargs("firdac_parameters=%s", path));
        read_parameters(path);
        taps = '0;
        muted = 0;
        settle();
        take_mute();
    end

    // Pass mute through the latch while clk is low, and pull the line to the pattern
    function automatic void take_mute();
        if (clk !== 1'b0 || mute === muted) return;
        if (mute !== 1'b0 && mute !== 1'b1) $fatal(1, "firdac: mute is %b while clk is low", mute);
        muted = mute;
        if (muted) begin
            taps = MUTE_PATTERN;
            settle();
        end
    endfunction

    always @(mute) take_mute();

    // Capture din at the falling edge and shift it down the line, unless muted
    // The latch passes mute only after the edge. The edge that takes a mute still shifts, and the
    // pattern then overwrites the line. The edge that takes a release does not shift.
    always @(negedge clk) begin
        if (!muted) begin
            taps = {taps[TAPS-1:1], din};
            settle();
        end
        take_mute();
    end

    // Settle the outputs again on a new trim code
    always @(trim) settle();

endmodule
