`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD_NS = 100.0;
    localparam int SEQUENCE_CYCLES = 400;
    localparam int DIE_SEED = 5;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic mode = 1'b0;
    logic watching = 1'b0;

    logic [7:0]   dout;
    logic         sleep, re, we;
    logic [3:0]   raddr;
    logic [15:0]  wdata;
    logic [127:0] key;
    logic         key_valid, test_done, test_pass, busy;

    wavid_seq sequencer (
        .clk, .rst_n, .start, .mode, .dout, .sleep, .re, .we, .raddr, .wdata, .key,
        .key_valid, .test_done, .test_pass, .busy
    );

    wavid_model model (.clk, .sleep, .re, .we, .raddr, .wdata, .dout);

    int unknowns = 0;

    always #(PERIOD_NS / 2) clk = ~clk;

    task automatic look(input logic [255:0] value, input string name);
        if ($isunknown(value)) begin
            unknowns++;
            if (unknowns <= 8) $display("  unknown %s at %0.1f ns", name, $realtime);
        end
    endtask

    task automatic look_all();
        look(sleep, "sleep");
        look(re, "re");
        look(we, "we");
        look(raddr, "raddr");
        look(wdata, "wdata");
        look(key, "key");
        look(key_valid, "key_valid");
        look(test_done, "test_done");
        look(test_pass, "test_pass");
        look(busy, "busy");
        look(dout, "dout");
    endtask

    // every output after each change and on both clock edges
    always @(sleep or re or we or raddr or wdata or key or key_valid or test_done or test_pass or busy
             or dout or clk) begin
        if (watching) look_all();
    end

    task automatic run_sequence(input logic sequence_mode, input string name);
        @(posedge clk);
        start <= 1'b1;
        mode  <= sequence_mode;
        @(posedge clk);
        start <= 1'b0;
        for (int count = 0; count < SEQUENCE_CYCLES; count++) begin
            @(negedge clk);
            #1;
            if (busy === 1'b0) begin
                $display("%s ended after %0d cycles, unknowns so far %0d", name, count + 1, unknowns);
                return;
            end
        end
        $fatal(1, "%s did not end within %0d cycles", name, SEQUENCE_CYCLES);
    endtask

    initial begin
        int state;

        state = DIE_SEED;
        for (int row = 0; row < 16; row++) begin
            for (int column = 0; column < 16; column++) begin
                model.read_current[row][column] = 1.3e-6 * $exp(0.45 * $dist_normal(state, 0, 1_000_000) / 1.0e6);
            end
        end
        for (int pair = 0; pair < 8; pair++) begin
            model.offset[pair] = 8.0e-3 * $dist_normal(state, 0, 1_000_000) / 1.0e6;
        end

        // asynchronous reset, seen before the first clock edge
        #10 rst_n = 1'b0;
        #1 watching = 1'b1;
        look_all();
        $display("reset asserted, unknowns %0d", unknowns);
        @(posedge clk);
        @(posedge clk);
        rst_n = 1'b1;

        run_sequence(1'b0, "key");
        run_sequence(1'b1, "test");
        repeat (2) @(negedge clk);

        $display("unknowns = %0d", unknowns);
        $display("done");
        $finish;
    end

endmodule
