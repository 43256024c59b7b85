// Self-checking testbench of the decimator, with the reset test
`timescale 1ns / 1ps

module decim_tb;

    localparam realtime HALF_PERIOD = 488.28125;
    localparam realtime CODE_VALID = 30.0;
    localparam int MAX_CODES = 1 << 16;
    localparam int MAX_WORDS = 1 << 10;

    logic        clk;
    logic        rst_n;
    logic [8:1]  d;
    logic [27:0] word;
    logic        valid;

    logic [7:0]  codes [MAX_CODES];
    int          code_count;
    int          expected_edge [MAX_WORDS];
    logic [27:0] expected_word [MAX_WORDS];
    int          expected_count;

    int  second_run, third_run;
    bit  asserted, running;
    int  run_edge, next_word;
    int  compared, mismatches, unknowns;

    decim dut (.clk, .rst_n, .d, .word, .valid);

    // stimulus and expected words
    initial begin
        string codes_file, expected_file;
        int file, edge_index, status;
        logic [27:0] value;
        logic [7:0] code;

        if (!$value$plusargs("codes=%s", codes_file) || !$value$plusargs("expected=%s", expected_file)
            || !$value$plusargs("second_run=%d", second_run) || !$value$plusargs("third_run=%d", third_run))
            $fatal(1, "decim_tb: needs +codes, +expected, +second_run and +third_run");

        file = $fopen(codes_file, "r");
        if (file == 0)
            $fatal(1, "decim_tb: cannot open %s", codes_file);
        code_count = 0;
        while ($fscanf(file, "%h\n", code) == 1) begin
            if (code_count == MAX_CODES)
                $fatal(1, "decim_tb: more than %0d codes", MAX_CODES);
            codes[code_count] = code;
            code_count++;
        end
        $fclose(file);

        file = $fopen(expected_file, "r");
        if (file == 0)
            $fatal(1, "decim_tb: cannot open %s", expected_file);
        expected_count = 0;
        while ($fscanf(file, "%d %h\n", edge_index, value) == 2) begin
            if (expected_count == MAX_WORDS)
                $fatal(1, "decim_tb: more than %0d expected words", MAX_WORDS);
            expected_edge[expected_count] = edge_index;
            expected_word[expected_count] = value;
            expected_count++;
        end
        $fclose(file);

        if (code_count == 0 || expected_count == 0)
            $fatal(1, "decim_tb: no codes or no expected words");
        if (second_run > code_count || third_run > code_count)
            $fatal(1, "decim_tb: a run is longer than the codes");
    end

    // clock
    initial begin
        clk = 1'b0;
        forever #(HALF_PERIOD) clk = ~clk;
    end

    // code for the next rising edge, unknown until it is valid
    always @(negedge clk) begin
        d = 'x;
        #(CODE_VALID);
        d = codes[run_edge % code_count];
    end

    function automatic int unknown_bits();
        logic [28:0] outputs;
        int bits;
        outputs = {valid, word};
        bits = 0;
        for (int i = 0; i < 29; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                bits++;
        return bits;
    endfunction

    // word check on each rising edge of a run
    always @(posedge clk) begin
        #1;
        if (asserted)
            unknowns += unknown_bits();
        if (running) begin
            if (next_word < expected_count && expected_edge[next_word] == run_edge) begin
                compared++;
                if (valid !== 1'b1 || word !== expected_word[next_word]) begin
                    mismatches++;
                    $display("decim_tb: edge %0d of the run: valid %b word %h, expected %h",
                             run_edge, valid, word, expected_word[next_word]);
                end
                next_word++;
            end else if (valid !== 1'b0) begin
                mismatches++;
                $display("decim_tb: edge %0d of the run: valid %b where no word is due", run_edge, valid);
            end
            run_edge++;
        end
    end

    always @(negedge clk) begin
        #1;
        if (asserted)
            unknowns += unknown_bits();
    end

    always @(negedge rst_n) begin
        #1;
        unknowns += unknown_bits();
    end

    task automatic assert_reset();
        rst_n = 1'b0;
        asserted = 1'b1;
        running = 1'b0;
    endtask

    task automatic release_reset();
        rst_n = 1'b1;
        run_edge = 0;
        next_word = 0;
        running = 1'b1;
    endtask

    task automatic wait_edges(input int edges);
        wait (run_edge == edges);
    endtask

    // reset sequence: at power-up, a short pulse between two edges, and one over four edges
    initial begin
        rst_n = 1'b1;
        asserted = 1'b0;
        running = 1'b0;
        run_edge = 0;
        compared = 0;
        mismatches = 0;
        unknowns = 0;

        #1300 assert_reset();
        repeat (3) @(posedge clk);
        #200 release_reset();
        wait_edges(code_count);

        #300 assert_reset();
        #100 release_reset();
        wait_edges(second_run);

        @(negedge clk);
        #100 assert_reset();
        repeat (4) @(posedge clk);
        #200 release_reset();
        wait_edges(third_run);

        #300;
        $display("words = %0d", compared);
        $display("mismatches = %0d", mismatches);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
