`timescale 1ns / 1ps

module sinc3_reset_tb;
    localparam int width = 25;
    localparam real half = 244.140625;

    logic clk, rst_n, din;
    logic [width-1:0] dout;
    logic valid;
    logic [15:0] pattern;
    int unknowns, samples;

    sinc3 dut (.clk(clk), .rst_n(rst_n), .din(din), .dout(dout), .valid(valid));

    always #(half) clk = !clk;

    // unknown output bits, counted half a period after every edge
    always @(negedge clk)
        if (samples >= 0) begin
            samples++;
            for (int j = 0; j < width; j++)
                if ($isunknown(dout[j])) unknowns++;
            if ($isunknown(valid)) unknowns++;
        end

    // known bits from a maximal-length lfsr once out of reset
    always @(posedge clk)
        if (rst_n === 1'b1) pattern <= {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};

    assign din = rst_n === 1'b1 ? pattern[0] : 1'bx;

    // registers and input start unknown, reset is asserted between edges
    initial begin
        clk = 0;
        rst_n = 1'bx;
        pattern = 16'hace1;
        unknowns = 0;
        samples = -1;

        #(3 * half) rst_n = 0;
        #(half / 2) samples = 0;
        repeat (4) @(posedge clk);
        #(half / 3) rst_n = 1;
        repeat (1100) @(posedge clk);

        // a second reset in the middle of a word
        #(half / 3) rst_n = 0;
        repeat (3) @(posedge clk);
        #(half / 3) rst_n = 1;
        repeat (1100) @(posedge clk);

        $display("samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end
endmodule
