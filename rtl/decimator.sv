// sinc3 decimator by 32

module decimator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bit_in,
    output logic [15:0] word,
    output logic        word_valid
);

    // The registers are exactly as wide as the output range (0 to 32768), so
    // every sum may wrap: the combs undo the wrap modulo 2^16.
    logic [4:0]  phase;
    logic        frame_end;
    logic [15:0] integral1, integral2, integral3;
    logic [15:0] integral1_next, integral2_next, integral3_next;
    logic [15:0] sample1, sample2, sample3;
    logic [15:0] comb1, comb2, comb3;

    // integrators, chained through the next values so the word ends on the frame's last bit
    assign integral1_next = integral1 + {15'd0, bit_in};
    assign integral2_next = integral2 + integral1_next;
    assign integral3_next = integral3 + integral2_next;

    // combs at the output rate
    assign comb1 = integral3_next - sample1;
    assign comb2 = comb1 - sample2;
    assign comb3 = comb2 - sample3;

    // count the frame
    assign frame_end = (phase == 5'd31);

    always_ff @(posedge clk) begin
        if (!rst_n)
            phase <= 5'd0;
        else
            phase <= phase + 5'd1;
    end

    // integrate every clock
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            integral1 <= 16'd0;
            integral2 <= 16'd0;
            integral3 <= 16'd0;
        end else begin
            integral1 <= integral1_next;
            integral2 <= integral2_next;
            integral3 <= integral3_next;
        end
    end

    // decimate on the last bit of each frame
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            sample1    <= 16'd0;
            sample2    <= 16'd0;
            sample3    <= 16'd0;
            word       <= 16'd0;
            word_valid <= 1'b0;
        end else begin
            word_valid <= frame_end;
            if (frame_end) begin
                sample1 <= integral3_next;
                sample2 <= comb1;
                sample3 <= comb2;
                word    <= comb3;
            end
        end
    end

endmodule
