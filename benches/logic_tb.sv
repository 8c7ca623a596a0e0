// logic testbench: the sequencer in front of the macro's real-number model, self-checking
`timescale 1ps/1fs

module logic_tb;

    // clock, levels and the sequencer's timing
    localparam realtime PERIOD = 10000.0;                   // ps; falling (update) edges at k * 10 ns
    localparam real R_L = 400.0;
    localparam real I_LSB = 1.0e-3 / 255.0;
    localparam real TOL = 0.05 * R_L * I_LSB;                // V
    localparam logic [7:0] MID_CODE = 8'd128;
    // ready on the 18th update edge after the one that takes en
    localparam realtime READY_EDGES = 18.0 * PERIOD;
    // ready from en: after the slowest wake (148.4 ns, slow corner), within the 200 ns wake limit
    localparam realtime WAKE_MIN = 148400.0;
    localparam realtime WAKE_MAX = 200000.0;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic [7:0] d = 8'd0;
    logic [7:0] code;
    logic ready;
    real vout;

    fs_sequencer dut (.clk(clk), .en(en), .d(d), .code(code), .ready(ready));
    finestep_dac_model dac (.clk(clk), .en(en), .d(code), .vout(vout));

    always #(PERIOD / 2.0) clk = ~clk;

    function automatic real level(input logic [7:0] c);
        return R_L * I_LSB * (2.0 * c - 255.0);
    endfunction

    function automatic real apart(input real a, input real b);
        return (a > b) ? a - b : b - a;
    endfunction

    // checks
    int checks = 0;
    int failed = 0;
    task automatic check(input string name, input bit ok, input string detail);
        checks++;
        if (!ok) failed++;
        $display("CHECK %s %s %s", name, ok ? "PASS" : "FAIL", detail);
    endtask

    // pins: d moves 100 ps after each falling edge, as the system drives it; pseudo-random and never mid-code
    // while the system waits for ready
    logic [7:0] lfsr = 8'hA5;
    bit random_d = 1'b1;
    always @(negedge clk) begin
        if (random_d) begin
            lfsr = {lfsr[6:0], lfsr[7] ^ lfsr[5] ^ lfsr[4] ^ lfsr[3]};
            d <= #100 ((lfsr == MID_CODE) ? 8'd129 : lfsr);
        end
    end

    // ready: each rise, and when
    realtime t_ready = 0.0;
    int ready_rises = 0;
    always @(posedge ready) begin
        t_ready = $realtime;
        ready_rises++;
    end

    // code pass-through on every register edge while ready is high
    int pass_n = 0;
    int pass_bad = 0;
    always @(posedge clk) begin
        if (ready === 1'b1) begin
            pass_n++;
            if (code !== d) pass_bad++;
        end
    end

    // sent codes, each judged 0.2 ns before the second update edge after it was put on the pins
    realtime due_q[$];
    logic [7:0] sent_q[$];
    always @(negedge clk) begin
        #(PERIOD - 200.0);
        while (due_q.size() > 0 && due_q[0] <= $realtime + 1.0) begin
            check($sformatf("code_%0d", sent_q[0]), apart(vout, level(sent_q[0])) < TOL,
                  $sformatf("vout=%.6f expected=%.6f", vout, level(sent_q[0])));
            void'(due_q.pop_front());
            void'(sent_q.pop_front());
        end
    end

    task automatic send(input logic [7:0] c);
        @(negedge clk);
        d <= #100 c;
        due_q.push_back($realtime + 2.0 * PERIOD - 200.0);
        sent_q.push_back(c);
    endtask

    task automatic send_codes(input string name, input logic [7:0] codes[]);
        random_d = 1'b0;
        pass_n = 0;
        pass_bad = 0;
        foreach (codes[i]) send(codes[i]);
        repeat (2) @(negedge clk);
        check({name, "_passthrough"}, pass_n >= codes.size() && pass_bad == 0,
              $sformatf("edges=%0d mismatches=%0d", pass_n, pass_bad));
        random_d = 1'b1;
    endtask

    // power-down, then en at phase ps after a falling edge; mid-code until ready, ready's time
    task automatic wake(input string name, input realtime phase);
        realtime t_edge, t_en, t_expect, t_from_en;
        int n, bad, rises;
        en = 1'b0;
        random_d = 1'b1;
        repeat (4) @(negedge clk);
        #(PERIOD - 200.0);
        check({name, "_powerdown"}, ready === 1'b0 && code === MID_CODE && apart(vout, 0.0) < TOL,
              $sformatf("ready=%b code=%0d vout=%.6f", ready, code, vout));

        @(negedge clk);
        t_edge = $realtime;
        #(phase);
        en = 1'b1;
        t_en = $realtime;
        t_expect = t_edge + PERIOD + READY_EDGES;
        rises = ready_rises;

        // every register edge takes mid-code and every sample (awake a period on) reads it, until ready
        n = 0;
        bad = 0;
        while (ready !== 1'b1 && $realtime - t_en < WAKE_MAX + 2.0 * PERIOD) begin
            @(posedge clk);
            if (ready === 1'b1) break;
            n++;
            if (code !== MID_CODE) bad++;
            #(PERIOD / 2.0 - 200.0);
            if ($realtime - t_en >= PERIOD) begin
                n++;
                if (apart(vout, level(MID_CODE)) >= TOL) bad++;
            end
        end
        // the update edge that raises ready still moves the outputs to the mid-code taken before it
        #(PERIOD / 2.0 - 200.0);
        n++;
        if (apart(vout, level(MID_CODE)) >= TOL) bad++;
        check({name, "_midcode"}, bad == 0 && n >= 30, $sformatf("samples=%0d off=%0d", n, bad));

        t_from_en = t_ready - t_en;
        check({name, "_ready"}, ready === 1'b1 && ready_rises == rises + 1 && apart(t_ready, t_expect) < 1.0
              && t_from_en >= WAKE_MIN && t_from_en <= WAKE_MAX,
              $sformatf("ready_from_en_ns=%.3f expected_ns=%.3f rises=%0d", t_from_en / 1000.0,
                        (t_expect - t_en) / 1000.0, ready_rises - rises));
    endtask

    // en falls phase ps after a falling edge, in a burst: ready and mid-code at once, then the outputs off
    task automatic drop(input string name, input realtime phase);
        random_d = 1'b1;
        @(negedge clk);
        #(phase);
        en = 1'b0;
        #1;
        check({name, "_async"}, ready === 1'b0 && code === MID_CODE, $sformatf("ready=%b code=%0d", ready, code));
        #(2.0 * PERIOD);
        check({name, "_off"}, ready === 1'b0 && apart(vout, 0.0) < TOL, $sformatf("ready=%b vout=%.6f", ready, vout));
    endtask

    logic [7:0] codes_full[] = '{8'd0, 8'd255, 8'd127, 8'd128, 8'd127, 8'd1, 8'd254, 8'd85, 8'd170, 8'd63, 8'd64,
                                 8'd191, 8'd192, 8'd31, 8'd32, 8'd223, 8'd224, 8'd15, 8'd16, 8'd0};
    logic [7:0] codes_short[] = '{8'd255, 8'd0, 8'd129, 8'd200};

    realtime t_edge;
    initial begin
        // wake at phases of en against the falling edge (0.1 ns to 9.9 ns after it), codes after each ready
        wake("wake_0p1", 100.0);
        send_codes("burst_full", codes_full);
        wake("wake_2p5", 2500.0);
        send_codes("burst_2p5", codes_short);
        wake("wake_5p0", 5000.0);
        send_codes("burst_5p0", codes_short);
        wake("wake_7p5", 7500.0);
        send_codes("burst_7p5", codes_short);
        wake("wake_9p9", 9900.0);
        send_codes("burst_9p9", codes_short);

        // en falls in the middle of a burst, then a re-wake
        drop("drop_3p3", 3300.0);
        wake("rewake_6p1", 6100.0);
        send_codes("burst_rewake", codes_short);

        // en low for 2 ns only: ready falls, and the count starts again from en's return
        random_d = 1'b1;
        @(negedge clk);
        t_edge = $realtime;
        #3000.0;
        en = 1'b0;
        #1;
        check("pulse_async", ready === 1'b0 && code === MID_CODE, $sformatf("ready=%b code=%0d", ready, code));
        #1999.0;
        en = 1'b1;
        while (ready !== 1'b1 && $realtime - t_edge < WAKE_MAX + 3.0 * PERIOD) @(negedge clk);
        #1;
        check("pulse_ready", ready === 1'b1 && apart(t_ready, t_edge + PERIOD + READY_EDGES) < 1.0,
              $sformatf("ready_from_en_ns=%.3f expected_ns=%.3f", (t_ready - t_edge - 5000.0) / 1000.0,
                        (PERIOD + READY_EDGES - 5000.0) / 1000.0));
        send_codes("burst_pulse", codes_short);

        $display("DONE checks=%0d failed=%0d", checks, failed);
        $finish;
    end

endmodule
