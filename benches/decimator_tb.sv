// sinc3 decimator testbench

`timescale 1ns / 1ps

module decimator_tb;

    localparam real HALF_PERIOD_NS = 244.140625;
    localparam int RATIO = 32;
    localparam int TAPS = 3 * (RATIO - 1) + 1;
    localparam int MAX_BITS = 1 << 18;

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

    int kernel [0:TAPS-1];
    logic stream [0:MAX_BITS-1];
    int stream_length;
    logic history [0:MAX_BITS-1];
    int history_length;
    int words_since_reset;
    int words_total;
    int case_words;
    int case_failures;
    int failures;
    int unknown_bits;
    bit checking_unknowns;
    logic driven_rst_n;
    logic driven_bit;
    int words_file;

    // Build the kernel from three boxcars, convolved directly.
    task automatic build_kernel();
        int boxcar2 [0:2*RATIO-2];
        int sum;
        for (int i = 0; i < 2 * RATIO - 1; i++) begin
            boxcar2[i] = 0;
            for (int j = 0; j < RATIO; j++)
                if (i - j >= 0 && i - j < RATIO)
                    boxcar2[i] += 1;
        end
        sum = 0;
        for (int i = 0; i < TAPS; i++) begin
            kernel[i] = 0;
            for (int j = 0; j < RATIO; j++)
                if (i - j >= 0 && i - j < 2 * RATIO - 1)
                    kernel[i] += boxcar2[i - j];
            sum += kernel[i];
        end
        if (sum != RATIO * RATIO * RATIO)
            $fatal(1, "kernel sums to %0d, not %0d", sum, RATIO * RATIO * RATIO);
    endtask

    // Expected word m after reset: the kernel over the bits up to 32m+31.
    function automatic int reference_word(int index);
        int last;
        int total;
        last = RATIO * index + RATIO - 1;
        total = 0;
        for (int j = 0; j < TAPS; j++)
            if (last - j >= 0 && history[last - j] === 1'b1)
                total += kernel[j];
        return total;
    endfunction

    // Count unknown output bits.
    function automatic int count_unknowns();
        int count;
        count = (word_valid === 1'bx || word_valid === 1'bz) ? 1 : 0;
        for (int i = 0; i < 16; i++)
            if (word[i] === 1'bx || word[i] === 1'bz)
                count++;
        return count;
    endfunction

    // Read the bitstream given by +bits.
    task automatic read_stream();
        string path;
        int file;
        int value;
        int status;
        if (!$value$plusargs("bits=%s", path))
            $fatal(1, "no bitstream: give +bits=PATH");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open bitstream %s", path);
        stream_length = 0;
        while (!$feof(file)) begin
            status = $fscanf(file, "%d\n", value);
            if (status == -1)
                break;
            if (status != 1 || (value != 0 && value != 1))
                $fatal(1, "%s: line %0d is not 0 or 1", path, stream_length + 1);
            if (stream_length == MAX_BITS)
                $fatal(1, "%s holds more than %0d bits", path, MAX_BITS);
            stream[stream_length] = value[0];
            stream_length++;
        end
        $fclose(file);
        if (stream_length < 4 * RATIO * RATIO)
            $fatal(1, "%s holds %0d bits, fewer than %0d", path, stream_length, 4 * RATIO * RATIO);
    endtask

    // Check what the last rising edge produced, then drive the next inputs.
    task automatic step(input logic next_rst_n, input logic next_bit);
        int expected;
        @(negedge clk);

        if (checking_unknowns)
            unknown_bits += count_unknowns();

        if (driven_rst_n === 1'b0) begin
            history_length = 0;
            words_since_reset = 0;
            if (word_valid !== 1'b0) begin
                $display("failed: word_valid is %b in reset", word_valid);
                case_failures++;
            end
        end else begin
            history[history_length] = driven_bit;
            history_length++;
            if (word_valid === 1'b1) begin
                expected = reference_word(words_since_reset);
                if (history_length != RATIO * (words_since_reset + 1)) begin
                    $display("failed: word %0d after %0d bits, expected after %0d",
                             words_since_reset, history_length, RATIO * (words_since_reset + 1));
                    case_failures++;
                end else if (word !== expected[15:0]) begin
                    $display("failed: word %0d is %0d, expected %0d", words_since_reset, word, expected);
                    case_failures++;
                end
                if (words_file != 0)
                    $fdisplay(words_file, "%0d", word);
                words_since_reset++;
                case_words++;
            end else if (word_valid !== 1'b0) begin
                $display("failed: word_valid is %b", word_valid);
                case_failures++;
            end else if (history_length == RATIO * (words_since_reset + 1)) begin
                $display("failed: no word after %0d bits", history_length);
                case_failures++;
            end
        end

        rst_n = next_rst_n;
        bit_in = next_bit;
        driven_rst_n = next_rst_n;
        driven_bit = next_bit;
    endtask

    // Hold reset for a few clocks with an unknown input.
    task automatic apply_reset(input int clocks);
        for (int i = 0; i < clocks; i++)
            step(1'b0, 1'bx);
    endtask

    // Report one case and start the next.
    task automatic finish_case(input string name);
        step(1'b0, 1'bx);
        $display("case %s: %0d words, %0d failed checks", name, case_words, case_failures);
        if (case_words == 0) begin
            $display("failed: case %s produced no words", name);
            case_failures++;
        end
        failures += case_failures;
        words_total += case_words;
        case_words = 0;
        case_failures = 0;
    endtask

    initial begin
        string words_path;

        build_kernel();
        read_stream();
        words_file = 0;
        failures = 0;
        unknown_bits = 0;
        words_total = 0;
        case_words = 0;
        case_failures = 0;
        driven_rst_n = 1'b0;
        driven_bit = 1'bx;
        checking_unknowns = 1'b0;

        // Count unknowns from the first clock in reset on.
        rst_n = 1'b0;
        bit_in = 1'bx;
        @(posedge clk);
        checking_unknowns = 1'b1;
        apply_reset(3);

        // bitstream from the file
        if ($value$plusargs("words=%s", words_path)) begin
            words_file = $fopen(words_path, "w");
            if (words_file == 0)
                $fatal(1, "cannot write %s", words_path);
        end
        for (int n = 0; n < stream_length; n++)
            step(1'b1, stream[n]);
        finish_case("stream");
        if (words_file != 0) begin
            $fclose(words_file);
            words_file = 0;
        end

        // all zeros
        apply_reset(2);
        for (int n = 0; n < 64 * RATIO; n++)
            step(1'b1, 1'b0);
        finish_case("zeros");

        // all ones
        apply_reset(2);
        for (int n = 0; n < 64 * RATIO; n++)
            step(1'b1, 1'b1);
        finish_case("ones");

        // alternating ones and zeros
        apply_reset(2);
        for (int n = 0; n < 64 * RATIO; n++)
            step(1'b1, n[0]);
        finish_case("alternating");

        // Reset inside a frame, after the filter has filled.
        apply_reset(2);
        for (int n = 0; n < 1000; n++)
            step(1'b1, stream[n]);
        apply_reset(3);
        for (int n = 1000; n < stream_length; n++)
            step(1'b1, stream[n]);
        finish_case("reset_mid_stream");

        $display("summary: %0d failed checks, %0d unknown output bits, %0d words",
                 failures, unknown_bits, words_total);
        $finish;
    end

endmodule
