// sinc3 decimate-by-256 of the modulator bitstream, as a cic filter
module sinc3 #(
    parameter int unsigned RATIO_LOG2 = 8,
    parameter int unsigned WIDTH = 3 * RATIO_LOG2 + 1
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             din,
    output logic [WIDTH-1:0] dout,
    output logic             valid
);
    logic [1:0] reset_sync;
    logic ready;

    logic [WIDTH-1:0] integrator1, integrator2, integrator3;
    logic [RATIO_LOG2-1:0] phase;
    logic [WIDTH-1:0] delay1, delay2, delay3;
    logic [WIDTH-1:0] comb1, comb2, comb3;

    // reset asserts at once and leaves on the clock
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign ready = reset_sync[1];

    // integrators at the bit rate, wrapping modulo 2^WIDTH
    always_ff @(posedge clk or negedge ready)
        if (!ready) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
        end else begin
            integrator1 <= integrator1 + WIDTH'(din);
            integrator2 <= integrator2 + integrator1;
            integrator3 <= integrator3 + integrator2;
        end

    // combs at the word rate
    assign comb1 = integrator3 - delay1;
    assign comb2 = comb1 - delay2;
    assign comb3 = comb2 - delay3;

    always_ff @(posedge clk or negedge ready)
        if (!ready) begin
            phase <= '0;
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            dout <= '0;
            valid <= 1'b0;
        end else begin
            phase <= phase + 1'b1;
            valid <= &phase;
            if (&phase) begin
                delay1 <= integrator3;
                delay2 <= comb1;
                delay3 <= comb2;
                dout <= comb3;
            end
        end
endmodule
