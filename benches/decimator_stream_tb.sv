// sinc3 decimator on a bit file

`timescale 1ns / 1ps

module decimator_stream_tb;

    localparam real HALF_PERIOD_NS = 244.140625;
    localparam int RATIO = 32;
    localparam int RESET_CLOCKS = 3;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        bit_in = 1'b0;
    logic [15:0] word;
    logic        word_valid;

    decimator dut (
        .clk(clk),
        .rst_n(rst_n),
        .bit_in(bit_in),
        .word(word),
        .word_valid(word_valid)
    );

    always #(HALF_PERIOD_NS) clk = ~clk;

    string bits_path;
    string words_path;
    int bits_file;
    int words_file;
    int status;
    int value;
    int bit_count;
    int word_count;
    logic driven_rst_n;

    // Record the word of the last rising edge, then drive the next inputs.
    task automatic step(input logic next_rst_n, input logic next_bit);
        @(negedge clk);
        if (driven_rst_n === 1'b1) begin
            if (word_valid === 1'b1) begin
                if ($isunknown(word))
                    $fatal(1, "word %0d is unknown (%b)", word_count, word);
                $fdisplay(words_file, "%0d", word);
                word_count++;
            end else if (word_valid !== 1'b0) begin
                $fatal(1, "word_valid is %b after %0d bits", word_valid, bit_count);
            end
        end
        rst_n = next_rst_n;
        bit_in = next_bit;
        driven_rst_n = next_rst_n;
    endtask

    initial begin
        // open the files
        if (!$value$plusargs("bits=%s", bits_path))
            $fatal(1, "no bitstream: give +bits=PATH");
        if (!$value$plusargs("words=%s", words_path))
            $fatal(1, "no word file: give +words=PATH");
        bits_file = $fopen(bits_path, "r");
        if (bits_file == 0)
            $fatal(1, "cannot open bitstream %s", bits_path);
        words_file = $fopen(words_path, "w");
        if (words_file == 0)
            $fatal(1, "cannot write %s", words_path);

        // hold reset with an unknown input
        bit_count = 0;
        word_count = 0;
        driven_rst_n = 1'b0;
        repeat (RESET_CLOCKS)
            step(1'b0, 1'bx);

        // one bit a clock, driven on the falling edge
        while (!$feof(bits_file)) begin
            status = $fscanf(bits_file, "%d\n", value);
            if (status == -1)
                break;
            if (status != 1 || (value != 0 && value != 1))
                $fatal(1, "%s: line %0d is not 0 or 1", bits_path, bit_count + 1);
            step(1'b1, value[0]);
            bit_count++;
        end

        // Return to reset one clock later, so that the word of the last bit is recorded.
        step(1'b0, 1'bx);
        $fclose(bits_file);
        $fclose(words_file);

        // check the count
        if (bit_count < RATIO)
            $fatal(1, "%s holds %0d bits, fewer than %0d", bits_path, bit_count, RATIO);
        if (word_count != bit_count / RATIO)
            $fatal(1, "%0d words from %0d bits, expected %0d", word_count, bit_count, bit_count / RATIO);
        $display("summary: %0d bits, %0d words", bit_count, word_count);
        $finish;
    end

endmodule
