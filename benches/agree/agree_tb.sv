`timescale 1ns / 1ps

module agree_tb;

    logic        clk = 1'b0;
    logic        sleep = 1'b0;
    logic        re = 1'b0;
    logic        we = 1'b0;
    logic [3:0]  raddr = '0;
    logic [15:0] wdata = '0;
    logic [7:0]  dout;

    wavid_model macro (.clk, .sleep, .re, .we, .raddr, .wdata, .dout);

    always #50 clk = ~clk;

    // one write of ones, then rows 0 to 15 read once each, inputs moved after the falling edge
    initial begin
        string path;

        if (!$value$plusargs("die=%s", path)) $fatal(1, "no +die=FILE");
        macro.load_die(path);
        macro.noise_on = 1'b0;

        @(negedge clk);
        #1 we = 1'b1;
        wdata = '1;
        @(negedge clk);
        #1 we = 1'b0;
        for (int row = 0; row < 16; row++) begin
            re = 1'b1;
            raddr = row;
            @(negedge clk);
            $display("read %0d %0d %.6e", row, dout[0], macro.last_dv[0]);
            #1;
        end
        re = 1'b0;
        $display("done");
        $finish;
    end

endmodule
