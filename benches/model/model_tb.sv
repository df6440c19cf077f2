`timescale 1ns / 1ps

module model_tb;

    localparam int KEY_CYCLES = 200;

    logic         clk = 1'b0;
    logic         rst_n = 1'b1;
    logic         start = 1'b0;
    logic         sleep, re, we;
    logic [3:0]   raddr;
    logic [15:0]  wdata;
    logic [7:0]   dout;
    logic [127:0] key;
    logic         key_valid, test_done, test_pass, busy;

    wavid_seq sequencer (
        .clk, .rst_n, .start, .mode(1'b0), .dout, .sleep, .re, .we, .raddr, .wdata,
        .key, .key_valid, .test_done, .test_pass, .busy
    );

    wavid_model macro (.clk, .sleep, .re, .we, .raddr, .wdata, .dout);

    always #50 clk = ~clk;

    // one file for each die; key 0 with noise off, the keys after it with noise on
    initial begin
        string folder, path;
        int instances, keys, seed;
        realtime started;

        if (!$value$plusargs("dies=%s", folder)) $fatal(1, "no +dies=FOLDER");
        if (!$value$plusargs("instances=%d", instances) || instances < 1) $fatal(1, "no +instances=N");
        if (!$value$plusargs("keys=%d", keys) || keys < 0) $fatal(1, "no +keys=N");
        if (!$value$plusargs("seed=%d", seed)) $fatal(1, "no +seed=N");

        // a falling edge, because a reset only by the initial value is never seen
        #10 rst_n = 1'b0;
        #15 rst_n = 1'b1;
        for (int die = 0; die < instances; die++) begin
            $sformat(path, "%s/die_%0d.txt", folder, die);
            macro.load_die(path);
            for (int run = 0; run <= keys; run++) begin
                macro.noise_on = (run > 0);
                macro.noise_seed = seed + die * (keys + 1) + run;

                // start is held for one rising edge to the next, so exactly one falling edge takes it
                @(posedge clk);
                start = 1'b1;
                started = $realtime;
                @(posedge clk);
                start = 1'b0;
                fork
                    @(posedge key_valid);
                    begin
                        repeat (KEY_CYCLES) @(posedge clk);
                        $fatal(1, "die %0d key %0d: no key_valid within %0d cycles", die, run, KEY_CYCLES);
                    end
                join_any
                disable fork;
                $display("key %0d %0d %032h %0.3f", die, run, key, ($realtime - started) / 1000.0);
            end
        end
        $display("done %0d", instances);
        $finish;
    end

endmodule
