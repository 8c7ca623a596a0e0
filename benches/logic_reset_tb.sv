// logic reset test: every output of the sequencer known while en holds it in reset, from an unknown start
// (RTL, or the synthesised kit cells with unit delays: each sample waits 5 ns after the last change)
`timescale 1ps/1fs

module logic_reset_tb;

    localparam realtime PERIOD = 10000.0;
    localparam realtime WAIT = 5000.0;

    logic clk = 1'bx;
    logic en;
    logic [7:0] d = 8'bx;
    logic [7:0] code;
    logic ready;
    int samples = 0;

    fs_sequencer dut (.clk(clk), .en(en), .d(d), .code(code), .ready(ready));

    task automatic sample(input string label);
        samples++;
        $display("SAMPLE %s code=%b ready=%b", label, code, ready);
    endtask

    task automatic clocks(input int n);
        repeat (n) begin
            #(PERIOD / 2.0) clk = 1'b1;
            #(PERIOD / 2.0) clk = 1'b0;
        end
    endtask

    initial begin
        // power-up: en unknown until the system drives it low; clock and data unknown
        #WAIT en = 1'b0;
        #WAIT;
        sample("clk_unknown");

        // clock stopped low, then high, data unknown
        clk = 1'b0;
        #WAIT;
        sample("clk_low");
        clk = 1'b1;
        #WAIT;
        sample("clk_high");
        clk = 1'b0;

        // clock running in reset, data unknown
        clocks(4);
        sample("clk_running");

        // released, data still unknown: mid-code until ready
        #WAIT en = 1'b1;
        clocks(5);
        sample("released");

        // awake with ready and known data, then reset again with data unknown
        d = 8'd37;
        clocks(25);
        sample("ready");
        #3000.0 en = 1'b0;
        #WAIT d = 8'bx;
        #WAIT;
        sample("reset_again");

        $display("DONE samples=%0d", samples);
        $finish;
    end

endmodule
