// model testbench: plays a code list through the model's pins and writes its output on a uniform grid
`timescale 1ps/1fs

module model_tb;

    localparam real PERIOD = 10000.0;   // ps, 100 MS/s
    localparam real EDGE   = 100.0;     // ps, the written clock's edges
    localparam real VDD    = 1.8;       // V, the written clock's high level

    logic       clk = 1'b0;
    logic       en  = 1'b1;
    logic [7:0] d   = 8'd0;
    real        vout;

    finestep_dac_model dut (.clk(clk), .en(en), .d(d), .vout(vout));

    int    codes[$];
    string codes_path, out_path;
    int    samples, columns, fd;
    real   start, stop;
    bit    ready = 1'b0;

    // clock: rising edges at 5, 15, 25 ns ..., falling (update) edges at 10, 20, 30 ns ...
    always begin
        #(PERIOD / 2) clk = 1'b1;
        #(PERIOD / 2) clk = 1'b0;
    end

    // the clock as the pin sees it, with 100 ps edges centred on each crossing (low before the first)
    function automatic real clock_level(input real t);
        real phase;
        if (t < PERIOD / 2 - EDGE / 2) return 0.0;
        phase = t - PERIOD * $floor(t / PERIOD);
        if (phase < EDGE / 2) return VDD * (0.5 - phase / EDGE);
        if (phase < PERIOD / 2 - EDGE / 2) return 0.0;
        if (phase < PERIOD / 2 + EDGE / 2) return VDD * (phase - PERIOD / 2 + EDGE / 2) / EDGE;
        if (phase < PERIOD - EDGE / 2) return VDD;
        return VDD * (1.0 - (phase - PERIOD + EDGE / 2) / EDGE);
    endfunction

    // codes: one a line, code i on the pins from the falling edge at i periods (code 0 from t = 0)
    task automatic read_codes;
        int cfd, c, n;
        cfd = $fopen(codes_path, "r");
        if (cfd == 0) begin
            $display("model_tb: cannot read %s", codes_path);
            $fatal(1);
        end
        while (!$feof(cfd)) begin
            n = $fscanf(cfd, "%d\n", c);
            if (n != 1) begin
                if ($feof(cfd)) break;
                $display("model_tb: unreadable line in %s", codes_path);
                $fatal(1);
            end
            if (c < 0 || c > 255) begin
                $display("model_tb: code %0d out of range in %s", c, codes_path);
                $fatal(1);
            end
            codes.push_back(c);
        end
        $fclose(cfd);
        if (codes.size() == 0) begin
            $display("model_tb: no codes in %s", codes_path);
            $fatal(1);
        end
    endtask

    // +codes=FILE +out=FILE +start=PS +samples=S (a period) +columns=2 (t v) or 4 (t v t vclk)
    initial begin
        if (!$value$plusargs("codes=%s", codes_path) || !$value$plusargs("out=%s", out_path)
            || !$value$plusargs("start=%f", start) || !$value$plusargs("samples=%d", samples)
            || !$value$plusargs("columns=%d", columns)) begin
            $display("model_tb: needs +codes +out +start +samples +columns");
            $fatal(1);
        end
        if (samples < 1 || (columns != 2 && columns != 4)) begin
            $display("model_tb: +samples must be 1 or more and +columns 2 or 4");
            $fatal(1);
        end
        read_codes();
        fd = $fopen(out_path, "w");
        if (fd == 0) begin
            $display("model_tb: cannot write %s", out_path);
            $fatal(1);
        end
        d = codes[0];
        // the last code reaches the output one period after it is on the pins
        stop = PERIOD * (codes.size() + 1);
        ready = 1'b1;
        for (int i = 1; i < codes.size(); i++) begin
            #(PERIOD) d = codes[i];
        end
    end

    // output samples from +start to the end of the last code's period
    initial begin
        real t;
        wait (ready);
        t = start;
        while (t < stop) begin
            if (t > $realtime) #(t - $realtime);
            dut.advance($realtime);
            if (columns == 2)
                $fwrite(fd, "%.12e %.12e\n", t * 1.0e-12, vout);
            else
                $fwrite(fd, "%.12e %.12e %.12e %.12e\n", t * 1.0e-12, vout, t * 1.0e-12, clock_level(t));
            t = t + PERIOD / samples;
        end
        $fclose(fd);
        $finish;
    end

endmodule
