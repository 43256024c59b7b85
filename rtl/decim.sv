// Sinc3 decimator by 256 for the modulator's thermometer code.
//
// We count the high bits of d on every rising edge of clk, run the counts through three
// integrators at the full rate, and on every 256th edge pass the last integrator through three
// combs to give one word with a one-clock valid strobe. Every sum is taken modulo 2^28, which is
// exact because the largest word, 8 x 256^3 = 2^27, fits in 28 bits, so the integrators are left
// to wrap. rst_n clears every register at once, and its release is retimed by two flip-flops, so
// the filter takes its first code on the third rising edge after the release.

module decim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [8:1]  d,
    output logic [27:0] word,
    output logic        valid
);

    localparam int WIDTH = 28;

    logic [1:0]       release_sync;
    logic             reset_n;
    logic [8:1]       code;
    logic [3:0]       count;
    logic [WIDTH-1:0] integrator1, integrator2, integrator3;
    logic [7:0]       phase;
    logic             strobe;
    logic [WIDTH-1:0] delay1, delay2, delay3;
    logic [WIDTH-1:0] comb1, comb2, comb3;

    // reset release retiming
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            release_sync <= '0;
        else
            release_sync <= {release_sync[0], 1'b1};

    assign reset_n = release_sync[1];

    // input capture
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            code <= '0;
        else
            code <= d;

    // thermometer count, bubble tolerant
    always_comb begin
        count = '0;
        for (int i = 1; i <= 8; i++)
            count = count + {3'b000, code[i]};
    end

    // integrators at the clock rate
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
        end else begin
            integrator1 <= integrator1 + {{(WIDTH - 4){1'b0}}, count};
            integrator2 <= integrator2 + integrator1;
            integrator3 <= integrator3 + integrator2;
        end

    // output phase
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            phase <= '0;
        else
            phase <= phase + 8'd1;

    assign strobe = &phase;

    // combs at the output rate
    assign comb1 = integrator3 - delay1;
    assign comb2 = comb1 - delay2;
    assign comb3 = comb2 - delay3;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
        end else if (strobe) begin
            delay1 <= integrator3;
            delay2 <= comb1;
            delay3 <= comb2;
        end

    // output word and strobe
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            word  <= '0;
            valid <= 1'b0;
        end else begin
            valid <= strobe;
            if (strobe)
                word <= comb3;
        end

endmodule
