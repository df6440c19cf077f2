`timescale 1ns / 1ps

module wavid_model (
    input  logic        clk,
    input  logic        sleep,
    input  logic        re,
    input  logic        we,
    input  logic [3:0]  raddr,
    input  logic [15:0] wdata,
    output logic [7:0]  dout
);

    localparam real LATCH_DELAY_NS = 1.0;

    // die, set by the testbench or by load_die
    real read_current [0:15][0:15];
    real off_current = 0.0;
    real offset [0:7];
    real sense_delay = 12e-9;
    real line_cap = 50e-15;
    real pedestal = 0.09;
    real precharge_level = 1.8;
    real noise_sigma = 0.0;
    bit  noise_on = 1'b0;
    int  noise_seed = 1;

    real last_dv [0:7];
    real last_rbl_a [0:7];
    real last_rbl_b [0:7];

    logic [15:0] cells [0:15];
    logic [7:0]  decision = '0;
    int          noise_state = 1;

    // a new seed restarts the noise sequence
    always @(noise_seed) noise_state = noise_seed;

    // a cell that lost its supply holds neither value and draws no read current
    function automatic real cell_current(int row, int column);
        if (cells[row][column] === 1'b1) return read_current[row][column];
        if (cells[row][column] === 1'b0) return off_current;
        return 0.0;
    endfunction

    // $dist_normal returns an integer, so the draw is made in micro-sigma steps
    function automatic real read_noise();
        if (!noise_on) return 0.0;
        return noise_sigma * $dist_normal(noise_state, 0, 1_000_000) / 1.0e6;
    endfunction

    // the array loses its data in sleep. The nor latch wakes in either state, and the model
    // starts it at 0 so that dout is known before the first read
    always @(sleep) begin
        if (sleep !== 1'b0) begin
            foreach (cells[row]) cells[row] = 'x;
            decision = '0;
        end
    end

    always @(posedge clk) begin
        if (sleep === 1'b0 && we === 1'b1) begin
            foreach (cells[row]) cells[row] = wdata;
        end

        if (sleep === 1'b0 && re === 1'b1) begin
            logic [7:0] bits;
            for (int pair = 0; pair < 8; pair++) begin
                real current_a, current_b, dv;
                current_a = cell_current(raddr, 2 * pair);
                current_b = cell_current(raddr, 2 * pair + 1);
                last_rbl_a[pair] = precharge_level + pedestal - current_a * sense_delay / line_cap;
                last_rbl_b[pair] = precharge_level + pedestal - current_b * sense_delay / line_cap;
                dv = (current_b - current_a) * sense_delay / line_cap;
                last_dv[pair] = dv;
                bits[pair] = dv > offset[pair] + read_noise();
            end
            if ($isunknown(raddr)) bits = 'x;
            decision <= #(sense_delay * 1.0e9 + LATCH_DELAY_NS) bits;
        end
    end

    assign dout = sleep ? 8'h00 : decision;

    task automatic load_die(string path);
        int file, line_number, count;
        integer row, column, pair;
        string line, name, rest;
        real value;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "%s: cannot open", path);
        line_number = 0;
        while ($fgets(line, file)) begin
            line_number++;
            if ($sscanf(line, "%s", name) != 1 || name.substr(0, 0) == "#") continue;
            if (name == "read_current") begin
                count = $sscanf(line, "%s %d %d %f %s", name, row, column, value, rest);
                if (count != 4 || $isunknown({row, column}) || row < 0 || row > 15 || column < 0 || column > 15)
                    $fatal(1, "%s:%0d: expected read_current ROW COLUMN AMPERES", path, line_number);
                read_current[row][column] = value;
                continue;
            end
            if (name == "offset") begin
                count = $sscanf(line, "%s %d %f %s", name, pair, value, rest);
                if (count != 3 || $isunknown(pair) || pair < 0 || pair > 7)
                    $fatal(1, "%s:%0d: expected offset PAIR VOLTS", path, line_number);
                offset[pair] = value;
                continue;
            end

            count = $sscanf(line, "%s %f %s", name, value, rest);
            if (count != 2) $fatal(1, "%s:%0d: expected %s VALUE", path, line_number, name);
            if (name == "off_current") off_current = value;
            else if (name == "sense_delay") sense_delay = value;
            else if (name == "line_cap") line_cap = value;
            else if (name == "pedestal") pedestal = value;
            else if (name == "precharge_level") precharge_level = value;
            else if (name == "noise_sigma") noise_sigma = value;
            else if (name == "noise_on") noise_on = (value != 0.0);
            else if (name == "noise_seed") noise_seed = int'(value);
            else $fatal(1, "%s:%0d: unknown name %s", path, line_number, name);
        end
        $fclose(file);
    endtask

endmodule
