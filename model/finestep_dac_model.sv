// Real-number model of the finestep-dac macro. The register takes d on clk's rising edge; on the next falling
// (update) edge each of the twelve segments steers its current to the other output after its own switch delay.
// The summed current moves as three first-order parts (fast, middle, tail), and the loads turn it into
// vout = v(outp) - v(outn) through R_L and C_L. Parameters come from a file named by +params=FILE, written by the
// model bench from this corner's block runs; without it the model takes the design values.
`timescale 1ps/1fs

module finestep_dac_model (
    input  logic       clk,
    input  logic       en,
    input  logic [7:0] d,
    output real        vout
);

    localparam int NSEG = 12;   // u1..u7, b4..b0

    // parameters (SI units in the file; times held here in ps)
    real r_load;                // ohm, each output to vdda
    real c_load;                // F, each output to ground
    real i_seg   [NSEG];        // A, segment current
    real t_delay [NSEG];        // ps, update edge to the start of the segment's move
    real tau_sw;                // ps, fast part of a transition
    real a_mid;                 // share of a step in the middle part (negative: an overshoot)
    real tau_mid;               // ps, middle part
    real a_tail;                // share of a step that follows the slow tail
    real tau_tail;              // ps, slow tail
    real t_step;                // ps, output update interval between events

    // state: the differential current in three parts, each with the target its segments set, and the output
    real i_fast, i_mid, i_slow, i_fast_target, i_mid_target, i_slow_target;   // A
    real i_target[NSEG];                                 // A, each segment's share of the targets
    real v_out;                        // V
    real t_last;                       // ps
    real tau_out;                      // ps

    logic [7:0] code;
    int k;

    // design values
    initial begin
        r_load = 400.0;
        c_load = 1.0e-12;
        for (k = 0; k < NSEG; k++) begin
            i_seg[k]    = weight(k) * 1.0e-3 / 255.0;
            t_delay[k]  = 0.0;
            i_target[k] = 0.0;
        end
        tau_sw   = 50.0;
        a_mid    = 0.0;
        tau_mid  = 500.0;
        a_tail   = 0.0;
        tau_tail = 1000.0;
        i_fast = 0.0; i_mid = 0.0; i_slow = 0.0;
        i_fast_target = 0.0; i_mid_target = 0.0; i_slow_target = 0.0;
        t_step = 50.0;
        v_out  = 0.0;
        t_last = 0.0;
        code   = 8'd0;
        read_params();
        tau_out = r_load * c_load * 1.0e12;
        #0 start_settled();
    end

    // start with code 0 held and settled
    task automatic start_settled;
        for (int s = 0; s < NSEG; s++) switch_segment(s, 1'b0, en);
        i_fast = i_fast_target;
        i_mid  = i_mid_target;
        i_slow = i_slow_target;
        v_out  = r_load * (i_fast + i_mid + i_slow);
        vout   = v_out;
    endtask

    function automatic real weight(input int seg);
        if (seg < 7) return 32.0;
        return real'(1 << (11 - seg));   // b4 = 16 .. b0 = 1
    endfunction

    // 1 when the segment steers its current to the side that raises vout
    function automatic bit seg_on(input logic [7:0] c, input int seg);
        if (seg < 7) return c[7:5] >= (seg + 1);
        return c[11 - seg];
    endfunction

    // "name value" lines: r_load c_load t_step tau_sw a_mid tau_mid a_tail tau_tail, and i_seg_K t_delay_K (K 0..11)
    task automatic read_params;
        string path, name, line;
        int fd, n;
        real value;
        if (!$value$plusargs("params=%s", path)) return;
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("model: cannot read %s", path);
            $fatal(1);
        end
        // lines starting with # are comments
        while ($fgets(line, fd)) begin
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            n = $sscanf(line, "%s %f", name, value);
            if (n != 2) begin
                $display("model: unreadable line in %s: %s", path, line);
                $fatal(1);
            end
            if (name == "r_load") r_load = value;
            else if (name == "c_load") c_load = value;
            else if (name == "t_step") t_step = value * 1.0e12;
            else if (name == "tau_sw") tau_sw = value * 1.0e12;
            else if (name == "a_mid") a_mid = value;
            else if (name == "tau_mid") tau_mid = value * 1.0e12;
            else if (name == "a_tail") a_tail = value;
            else if (name == "tau_tail") tau_tail = value * 1.0e12;
            else if (!set_segment(name, value)) begin
                $display("model: unknown parameter %s", name);
                $fatal(1);
            end
        end
        $fclose(fd);
    endtask

    function automatic bit set_segment(input string name, input real value);
        string stem, index;
        int idx, cut;
        cut = -1;
        for (int j = 0; j < name.len(); j++)
            if (name[j] == "_") cut = j;
        if (cut < 0) return 0;
        stem = name.substr(0, cut - 1);
        index = name.substr(cut + 1, name.len() - 1);
        idx = index.atoi();
        if (idx < 0 || idx >= NSEG) return 0;
        // Icarus compares a string case item by width: plain ifs instead
        if (stem == "i_seg") i_seg[idx] = value;
        else if (stem == "t_delay") t_delay[idx] = value * 1.0e12;
        else return 0;
        return 1;
    endfunction

    // Exact step of the linear system over h ps: each current part relaxes to its target with its own time constant,
    // and the output follows R_L times their sum through tau_out.
    function automatic real relax(input real x, input real target, input real tau, input real h);
        return target + (x - target) * $exp(-h / tau);
    endfunction

    // output's response over h to a part x relaxing to target with tau (its share of R_L times the current)
    function automatic real drive(input real x, input real target, input real tau, input real h);
        real eo, ex;
        eo = $exp(-h / tau_out);
        if ($abs(tau - tau_out) < 1.0e-6 * tau_out)
            return r_load * (target * (1.0 - eo) + (x - target) * (h / tau_out) * eo);
        ex = $exp(-h / tau);
        return r_load * (target * (1.0 - eo) + (x - target) * tau / (tau - tau_out) * (ex - eo));
    endfunction

    task automatic advance(input real t_now);
        real h;
        h = t_now - t_last;
        if (h <= 0.0) return;
        v_out = v_out * $exp(-h / tau_out)
              + drive(i_fast, i_fast_target, tau_sw, h)
              + drive(i_mid, i_mid_target, tau_mid, h)
              + drive(i_slow, i_slow_target, tau_tail, h);
        i_fast = relax(i_fast, i_fast_target, tau_sw, h);
        i_mid  = relax(i_mid, i_mid_target, tau_mid, h);
        i_slow = relax(i_slow, i_slow_target, tau_tail, h);
        t_last = t_now;
        vout   = v_out;
    endtask

    // segment s moves to its new side
    task automatic switch_segment(input int s, input bit on, input bit awake);
        real target;
        advance($realtime);
        target = awake ? (on ? i_seg[s] : -i_seg[s]) : 0.0;
        i_fast_target += (1.0 - a_mid - a_tail) * (target - i_target[s]);
        i_mid_target  += a_mid * (target - i_target[s]);
        i_slow_target += a_tail * (target - i_target[s]);
        i_target[s] = target;
    endtask

    // register
    always @(posedge clk) code <= d;

    // update edge: each segment moves after its own delay; power-down turns every current off
    for (genvar g = 0; g < NSEG; g++) begin : segment
        logic side = 1'b0;
        always @(negedge clk) side <= #(t_delay[g]) seg_on(code, g);
        always @(side or en) switch_segment(g, side, en);
    end

    // output between events
    always begin
        #(t_step) advance($realtime);
    end

endmodule
