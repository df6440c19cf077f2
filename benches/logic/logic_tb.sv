`timescale 1ns / 1ps

module logic_tb;

    localparam real PERIOD_NS = 100.0;
    localparam int SEQUENCE_CYCLES = 400;
    localparam int RUN_CYCLES = 4000;
    localparam real RESPONSE_LIMIT_US = 17.0;
    localparam int DIE_SEED = 11;
    localparam real SENSE_DELAY = 12e-9;
    localparam real LINE_CAP = 50e-15;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic mode = 1'b0;
    logic scripted = 1'b0;
    logic [7:0] script_dout = '0;

    logic [7:0]   dout, model_dout;
    logic         sleep, re, we;
    logic [3:0]   raddr;
    logic [15:0]  wdata;
    logic [127:0] key;
    logic         key_valid, test_done, test_pass, busy;

    wavid_seq sequencer (
        .clk, .rst_n, .start, .mode, .dout, .sleep, .re, .we, .raddr, .wdata, .key,
        .key_valid, .test_done, .test_pass, .busy
    );

    wavid_model model (.clk, .sleep, .re, .we, .raddr, .wdata, .dout(model_dout));

    assign dout = scripted ? script_dout : model_dout;

    real die_current [0:15][0:15];
    real die_offset [0:7];
    logic [127:0] expected_key;

    int failures = 0;
    int misses = 0;
    int cycles = 0;
    int late_launches = 0;
    int row_reads [0:15];

    always #(PERIOD_NS / 2) clk = ~clk;

    always @(posedge clk) begin
        cycles++;
        if (cycles > RUN_CYCLES) $fatal(1, "no end after %0d cycles", RUN_CYCLES);
    end

    // zero-delay rtl would hide a launch on the rising edge, so every change is checked against clk
    always @(raddr or re or we or wdata) begin
        if (clk === 1'b1) begin
            late_launches++;
            if (late_launches <= 4) $display("  miss: macro input changed at %0.1f ns with clk high", $realtime);
        end
    end

    // scripted dout, bit k of the pair's stream on read k of a row
    function automatic logic [4:0] vote_stream(int row, int pair);
        return 5'((8 * row + pair) % 32);
    endfunction

    always @(posedge clk) begin
        if (sleep === 1'b0 && re === 1'b1 && !$isunknown(raddr)) begin
            logic [7:0] bits;
            logic [4:0] stream;
            for (int pair = 0; pair < 8; pair++) begin
                stream = vote_stream(raddr, pair);
                bits[pair] = row_reads[raddr] < 5 ? stream[row_reads[raddr]] : 1'bx;
            end
            row_reads[raddr]++;
            script_dout <= #(model.sense_delay * 1.0e9 + 1.0) bits;
        end
    end

    // checks and case lines
    task automatic check(input bit condition, input string what);
        if (!condition) begin
            misses++;
            if (misses <= 4) $display("  miss: %s", what);
        end
    endtask

    task automatic begin_case();
        misses = 0;
        foreach (row_reads[row]) row_reads[row] = 0;
    endtask

    task automatic end_case(input string name, input string detail);
        failures += misses;
        if (misses == 0) $display("case %-16s pass  %s", name, detail);
        else $display("case %-16s miss  %s, failed checks %0d", name, detail, misses);
    endtask

    task automatic check_row_reads(input int expected);
        foreach (row_reads[row]) begin
            check(row_reads[row] == expected,
                  $sformatf("row %0d read %0d times, expected %0d", row, row_reads[row], expected));
        end
    endtask

    // die with a seeded spread of read current and offset, handed to the model through load_die
    task automatic make_die(input int seed);
        int file;
        int state = seed;
        real dv;

        file = $fopen("logic_die.txt", "w");
        if (file == 0) $fatal(1, "cannot write logic_die.txt");
        $fdisplay(file, "sense_delay %.17g", SENSE_DELAY);
        $fdisplay(file, "line_cap %.17g", LINE_CAP);
        $fdisplay(file, "noise_on 0");
        foreach (die_current[row, column]) begin
            die_current[row][column] = 1.3e-6 * $exp(0.45 * $dist_normal(state, 0, 1_000_000) / 1.0e6);
            $fdisplay(file, "read_current %0d %0d %.17g", row, column, die_current[row][column]);
        end
        foreach (die_offset[pair]) begin
            die_offset[pair] = 0.7e-3 + 8.0e-3 * $dist_normal(state, 0, 1_000_000) / 1.0e6;
            $fdisplay(file, "offset %0d %.17g", pair, die_offset[pair]);
        end
        $fclose(file);
        model.load_die("logic_die.txt");

        for (int row = 0; row < 16; row++) begin
            for (int pair = 0; pair < 8; pair++) begin
                dv = (die_current[row][2 * pair + 1] - die_current[row][2 * pair]) * SENSE_DELAY / LINE_CAP;
                expected_key[8 * row + pair] = dv > die_offset[pair];
            end
        end
    endtask

    task automatic check_votes(input int fewest, input int most, output int count);
        logic [4:0] stream;
        count = 0;
        for (int row = 0; row < 16; row++) begin
            for (int pair = 0; pair < 8; pair++) begin
                stream = vote_stream(row, pair);
                if ($countones(stream) < fewest || $countones(stream) > most) continue;
                count++;
                check(key[8 * row + pair] === ($countones(stream) >= 3),
                      $sformatf("row %0d pair %0d stream %b voted %b", row, pair, stream, key[8 * row + pair]));
            end
        end
    endtask

    task automatic restore_offsets();
        foreach (die_offset[pair]) model.offset[pair] = die_offset[pair];
    endtask

    // one sequence, with -1 cycles when busy never falls
    task automatic run_sequence(input logic sequence_mode, output int response_cycles);
        @(posedge clk);
        start <= 1'b1;
        mode  <= sequence_mode;
        @(negedge clk);
        @(posedge clk);
        start <= 1'b0;
        response_cycles = -1;
        for (int count = 1; count <= SEQUENCE_CYCLES; count++) begin
            @(negedge clk);
            #1;
            if (busy === 1'b0) begin
                response_cycles = count;
                break;
            end
        end
    endtask

    task automatic check_key(input int response_cycles);
        check(response_cycles > 0, $sformatf("key sequence did not end within %0d cycles", SEQUENCE_CYCLES));
        check(key_valid === 1'b1, "key_valid not set at the end of the key");
        check(test_done === 1'b0, "test_done set by a key");
        check(sleep === 1'b1, "sleep not set at the end of the key");
        check(key === expected_key, $sformatf("key %h, expected %h", key, expected_key));
    endtask

    task automatic check_test(input int response_cycles, input logic pass_expected);
        check(response_cycles > 0, $sformatf("test sequence did not end within %0d cycles", SEQUENCE_CYCLES));
        check(test_done === 1'b1, "test_done not set at the end of the test");
        check(key_valid === 1'b0, "key_valid set by a test");
        check(test_pass === pass_expected, $sformatf("test_pass %b, expected %b", test_pass, pass_expected));
    endtask

    task automatic check_reset_values();
        check(sleep === 1'b1, "sleep not 1 in reset");
        check(re === 1'b0 && we === 1'b0, "re or we not 0 in reset");
        check(raddr === '0 && wdata === '0, "raddr or wdata not 0 in reset");
        check(key === '0, "key not 0 in reset");
        check(key_valid === 1'b0 && test_done === 1'b0 && test_pass === 1'b0, "result flag not 0 in reset");
        check(busy === 1'b0, "busy not 0 in reset");
    endtask

    initial begin
        int response, first_response, ones, count;

        make_die(DIE_SEED);
        ones = $countones(expected_key);

        #10 rst_n = 1'b0;
        #20 begin_case();
        check_reset_values();
        end_case("reset", "outputs at their reset values before the first clock edge");
        @(posedge clk);
        rst_n = 1'b1;

        // key from the model with noise off
        begin_case();
        run_sequence(1'b0, response);
        check_key(response);
        check_row_reads(5);
        check(ones > 16 && ones < 112, $sformatf("die gives %0d ones of 128", ones));
        end_case("key", $sformatf("%0d ones of 128, every row read 5 times", ones));
        first_response = response;

        begin_case();
        check(response * PERIOD_NS / 1000.0 <= RESPONSE_LIMIT_US,
              $sformatf("key_valid %0.2f us after the start edge", response * PERIOD_NS / 1000.0));
        end_case("key_valid", $sformatf("%0d cycles, %0.2f us after the start edge",
                                        response, response * PERIOD_NS / 1000.0));

        // both test patterns on the good die and on two failing ones
        begin_case();
        run_sequence(1'b1, response);
        check_test(response, 1'b1);
        check_row_reads(2);
        end_case("test_good", "0x5555 then 0xaaaa, every row read once a pattern");

        begin_case();
        model.offset[3] = -1.0;
        run_sequence(1'b1, response);
        check_test(response, 1'b0);
        restore_offsets();
        end_case("test_stuck_pair", "pair 3 always decides 1");

        begin_case();
        model.offset[4] = 2.0e-3;
        model.read_current[11][9] = 0.0;
        run_sequence(1'b1, response);
        check_test(response, 1'b0);
        model.read_current[11][9] = die_current[11][9];
        restore_offsets();
        end_case("test_dead_cell", "row 11 column 9 draws no current");

        // scripted five-read streams, every 5-bit stream four times in the key
        begin_case();
        scripted = 1'b1;
        run_sequence(1'b0, response);
        scripted = 1'b0;
        check(response > 0 && key_valid === 1'b1, "scripted key did not end with key_valid");
        check_row_reads(5);
        end_case("vote_streams", "every row read 5 times");

        // exactly two and exactly three ones are the streams that a threshold off by one gets wrong
        begin_case();
        check_votes(2, 2, count);
        end_case("vote_two_ones", $sformatf("%0d bits, each expected to vote 0", count));

        begin_case();
        check_votes(3, 3, count);
        end_case("vote_three_ones", $sformatf("%0d bits, each expected to vote 1", count));

        begin_case();
        check_votes(0, 1, count);
        check_votes(4, 5, ones);
        end_case("vote_other", $sformatf("%0d bits with 0 or 1 ones, %0d with 4 or 5", count, ones));

        // start pulses in both modes while a key runs
        begin_case();
        fork
            run_sequence(1'b0, response);
            begin
                repeat (30) @(posedge clk);
                start <= 1'b1;
                mode  <= 1'b1;
                @(posedge clk);
                start <= 1'b0;
                repeat (30) @(posedge clk);
                start <= 1'b1;
                mode  <= 1'b0;
                @(posedge clk);
                start <= 1'b0;
            end
        join
        check_key(response);
        check(response == first_response, $sformatf("key took %0d cycles, %0d without the pulses",
                                                     response, first_response));
        repeat (3) @(negedge clk);
        check(busy === 1'b0, "a new sequence started after the key");
        end_case("start_busy", "start pulsed in mode 1 and mode 0 during a key");

        // reset in the middle of a key, asserted with clk low as the sequencer's outputs move then
        begin_case();
        fork
            run_sequence(1'b0, response);
            begin
                repeat (40) @(negedge clk);
                #10 rst_n = 1'b0;
                #1 check_reset_values();
                @(posedge clk);
                @(posedge clk);
                rst_n = 1'b1;
            end
        join
        check(busy === 1'b0 && key_valid === 1'b0, "sequence went on through reset");
        run_sequence(1'b0, response);
        check_key(response);
        end_case("reset_mid_key", "reset after 40 cycles of a key, then a new key");

        // each mode straight after the other
        begin_case();
        run_sequence(1'b0, response);
        check_key(response);
        run_sequence(1'b1, response);
        check_test(response, 1'b1);
        end_case("key_then_test", "test started on the first idle edge");

        begin_case();
        run_sequence(1'b1, response);
        check_test(response, 1'b1);
        run_sequence(1'b0, response);
        check_key(response);
        end_case("test_then_key", "key started on the first idle edge");

        begin_case();
        misses = late_launches;
        end_case("launch_edge", $sformatf("%0d changes of raddr, re, we or wdata with clk high", late_launches));

        $display("failures = %0d", failures);
        $display("response_us = %0.2f", first_response * PERIOD_NS / 1000.0);
        $display("done");
        $finish;
    end

endmodule
