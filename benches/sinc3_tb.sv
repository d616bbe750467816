`timescale 1ns / 1ps

module sinc3_tb;
    localparam real pi = 3.141592653589793;
    localparam int ratio = 256;
    localparam int taps = 3 * ratio - 2;
    localparam int width = 25;
    localparam real full_word = 16777216.0;

    // the integrators take their first bit at the third edge after reset, and a word holds the
    // bits up to three edges before the one that raises valid
    localparam int first_edge = 3;
    localparam int word_lag = 3;

    // dc words are judged from the fourth word after a step, once the filter holds only new bits
    localparam int dc_words = 24;
    localparam int sine_words = 128;
    localparam real sine_amplitude = 0.5;
    localparam real sine_cycles = 2.0;
    localparam int settle_words = 3;
    localparam real level_limit = 0.01;

    logic clk, clkd, rst_n, din;
    real u;
    logic [width-1:0] dout;
    logic valid;

    dsm_model model (.clk(clk), .u(u), .d(din));
    sinc3 dut (.clk(clkd), .rst_n(rst_n), .din(din), .dout(dout), .valid(valid));

    // the decimator clock is the modulator clock inverted, as at the output buffer
    assign clkd = !clk;

    longint weight [0:taps - 1];
    bit bits [$];
    int edge_count, words, failures, next_word, segment_words;
    real half, level;
    string segment;

    // bits before the integrators start count as zeros
    function automatic longint exact_word(input int last_edge);
        longint sum = 0;
        for (int j = 0; j < taps; j++)
            if (last_edge - j >= first_edge && bits[last_edge - j - 1]) sum += weight[j];
        return sum;
    endfunction

    task automatic fail(input string message);
        failures++;
        if (failures <= 20) $display("sinc3_tb: %s", message);
    endtask

    // three cascaded boxcars of 256
    initial begin
        longint next [0:taps - 1];
        for (int j = 0; j < taps; j++) weight[j] = j < ratio ? 1 : 0;
        for (int stage = 1; stage < 3; stage++) begin
            for (int j = 0; j < taps; j++) begin
                next[j] = 0;
                for (int k = 0; k < ratio && k <= j; k++) next[j] += weight[j - k];
            end
            for (int j = 0; j < taps; j++) weight[j] = next[j];
        end
    end

    // bit record at the sampling edge, edge 1 being the first after reset
    always @(posedge clkd)
        if (rst_n) begin
            edge_count++;
            bits.push_back(din);
        end

    // judge every word half a period after its edge
    always @(negedge clkd) begin
        if (rst_n && edge_count > 0) begin
            if (valid) begin
                longint expected;
                if (edge_count != next_word)
                    fail($sformatf("valid at edge %0d, expected at edge %0d", edge_count, next_word));
                next_word = edge_count + ratio;
                expected = exact_word(edge_count - word_lag);
                if ($isunknown(dout) || dout != expected[width - 1:0])
                    fail($sformatf("%s word %0d at edge %0d is %0d, exact sinc3 gives %0d",
                                   segment, words, edge_count, dout, expected));
                if (segment != "sine" && segment_words >= settle_words) begin
                    level = 2.0 * dout / full_word - 1.0;
                    if (level - u > level_limit || u - level > level_limit)
                        fail($sformatf("%s word %0d reads %.5f FS for an input of %.5f FS", segment, words, level, u));
                end
                words++;
                segment_words++;
            end else if (edge_count == next_word) begin
                fail($sformatf("no valid at edge %0d", edge_count));
                next_word = edge_count + ratio;
            end
        end
    end

    task automatic run_words(input string name, input int count, input real value);
        segment = name;
        segment_words = 0;
        u = value;
        for (int n = 0; n < count * ratio; n++) begin
            if (name == "sine") u = sine_amplitude * $sin(2.0 * pi * sine_cycles * n / (count * ratio));
            #(half) clk = 1;
            #(half) clk = 0;
        end
    endtask

    initial begin
        clk = 0;
        rst_n = 0;
        u = 0.0;
        edge_count = 0;
        words = 0;
        failures = 0;
        next_word = ratio + first_edge - 1;
        wait (model.ready);
        half = 0.5e9 * model.period;

        // reset leaves in the middle of the clkd low phase, away from its edges
        repeat (4) begin
            #(half) clk = 1;
            #(half) clk = 0;
        end
        #(half) clk = 1;
        #(half / 2) rst_n = 1;
        #(half / 2) clk = 0;

        run_words("+0.25 FS", dc_words, 0.25);
        run_words("-0.5 FS", dc_words, -0.5);
        run_words("sine", sine_words, 0.0);

        if (words != 2 * dc_words + sine_words - 1)
            fail($sformatf("%0d words, expected %0d", words, 2 * dc_words + sine_words - 1));
        $display("words = %0d", words);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
