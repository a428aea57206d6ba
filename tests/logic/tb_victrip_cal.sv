// -----------------------------------------------------------------------------------------
// tb_victrip_cal.sv    Self-checking bench of victrip_cal
// -----------------------------------------------------------------------------------------
// Defined GATE_LEVEL, it drives the flow's netlist and leaves the undecided replica out.
// flow/run.sh reads the last lines, `failures = N` and `unknown_outputs = N` (output bits
// seen unknown after reset); the bench exits non-zero on any failure.
`timescale 1ns/1ps

// ---- replica stand-in; pass_code 8 never passes
//   mode 0  the output settles mid eval cycle (at CLK fall) to trim >= pass_code
//   mode 1  the marginal trial's output rises exactly at the sampling edge and stays high
//   mode 2  the marginal trial's output is X from 0.2 ns before to 0.2 ns after the
//           sampling edge, then 1
module tb_replica (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       eval_r,
    input  logic [2:0] trim,
    input  int         pass_code,
    input  int         mode,
    output logic       rep_out
);
    initial rep_out = 1'b0;

    always @(negedge rst_n) rep_out = 1'b0;

    always @(negedge clk)
        if (mode == 0) begin
            rep_out <= eval_r && (trim >= pass_code);
        end else if (mode == 2 && eval_r && trim >= pass_code && rep_out !== 1'b1) begin
            #4.8 rep_out = 1'bx;
            #0.4 rep_out = 1'b1;
        end

    always @(posedge clk)
        if (mode == 1 && rst_n && eval_r && trim >= pass_code)
            rep_out = 1'b1;   // blocking, in the same time step as the DUT's sampling flop
endmodule

// ---- bench: every pass code and never, resets, an edge race and an undecided replica
module tb_victrip_cal;
    localparam real PERIOD = 10.0;
    localparam int  NEVER  = 8;
    localparam int  LIMIT  = 24;      // the limit: ready within 24 clock cycles

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;         // high at first: outputs are X until the first reset
    logic       rep_out;
    logic       pre_r, eval_r, ready, cal_fail;
    logic [2:0] trim;
    int         pass_code = NEVER;
    int         mode = 0;

    int failures = 0;
    int checks = 0;
    logic [6:0] unknown_seen = '0;    // output bits seen X after the first reset
    int         x_before_reset = 0;   // monitor self-test
    bit         watching = 1'b0;

    victrip_cal dut (.clk, .rst_n, .rep_out, .pre_r, .eval_r, .trim, .ready, .cal_fail);
    tb_replica  rep (.clk, .rst_n, .eval_r, .trim, .pass_code, .mode, .rep_out);

    always #(PERIOD / 2) clk = ~clk;  // CLK starts low; rising edges at 5, 15, 25 ns ...

    // X watch: on every output change and both clock edges.
    wire [6:0] outs = {pre_r, eval_r, trim, ready, cal_fail};
    always @(outs or clk) begin
        if (watching) unknown_seen |= x_bits(outs);
        else if ($isunknown(outs)) x_before_reset++;
    end

    function automatic logic [6:0] x_bits(input logic [6:0] v);
        for (int i = 0; i < 7; i++) x_bits[i] = (v[i] !== 1'b0 && v[i] !== 1'b1);
    endfunction

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    // Expected outputs n rising edges after the release of rst_n, for a replica that passes
    // first at code p (NEVER: no pass).
    function automatic logic [6:0] expected(input int n, input int p);
        int done_n, k;
        logic x_pre, x_eval, x_ready, x_fail;
        logic [2:0] x_trim;
        done_n = (p <= 7) ? 6 + 2 * p : 20;
        x_pre = 0; x_eval = 0; x_ready = 0; x_fail = 0; x_trim = 0;
        if (n >= done_n) begin
            x_ready = 1;
            x_trim  = (p >= 7) ? 3'd7 : 3'(p + 1);
            x_fail  = (p >= 7);
        end else if (n >= 3) begin
            k = (n - 3) / 2;
            if (k <= 7) begin
                x_pre  = ((n - 3) % 2 == 0);
                x_eval = !x_pre;
                x_trim = 3'(k);
            end else begin
                x_trim = 3'd7;      // edge 19: trial 7 caught, judged at edge 20
            end
        end
        return {x_pre, x_eval, x_trim, x_ready, x_fail};
    endfunction

    function automatic string show(input logic [6:0] v);
        return $sformatf("pre_r=%b eval_r=%b trim=%0d ready=%b cal_fail=%b",
                         v[6], v[5], v[4:2], v[1], v[0]);
    endfunction

    // Assert rst_n asynchronously 2 ns after a rising edge, check that every output is reset
    // before the next edge, release it 2 ns after a later rising edge.
    task automatic reset_pulse();
        @(posedge clk) #2 rst_n = 1'b0;
        #1 check(outs === 7'b0, $sformatf("outputs not reset asynchronously: %s", show(outs)));
        watching = 1'b1;
        repeat (2) @(posedge clk);
        #2 rst_n = 1'b1;
    endtask

    // From a release just made: record the outputs in each cycle (read at CLK fall), count
    // the rising edges to ready, check the sequence against expected() for the accepted pass
    // codes, and that the result holds for 4 cycles after ready.
    task automatic run_cal(input int p, input int m, input string name);
        logic [6:0] seen [0:LIMIT + 4];
        int n, cycles, match, p_try, ok_seq;
        string codes;
        n = 0;
        cycles = -1;
        while (n < LIMIT + 4) begin
            @(posedge clk);
            n++;
            @(negedge clk);
            seen[n] = outs;
            if (cycles < 0 && outs[1] === 1'b1) cycles = n;
        end
        check(cycles > 0 && cycles <= LIMIT,
              $sformatf("%s: ready not raised within %0d edges", name, LIMIT));
        // Mode 0 must follow code p exactly; at an edge race or an undecided replica the flop
        // may catch either value, so the result of p or of p + 1 is accepted, and nothing else.
        match = -1;
        for (p_try = p; p_try <= ((m == 0 || p == NEVER) ? p : p + 1); p_try++) begin
            ok_seq = 1;
            for (int i = 1; i <= LIMIT + 4; i++)
                if (seen[i] !== expected(i, p_try > 7 && p_try != NEVER ? NEVER : p_try))
                    ok_seq = 0;
            if (ok_seq && match < 0) match = p_try;
        end
        if (match < 0) begin
            for (int i = 1; i <= LIMIT + 4; i++)
                if (seen[i] !== expected(i, p))
                    $display("  %s edge %0d: got %s, expected %s", name, i, show(seen[i]),
                             show(expected(i, p)));
        end
        check(match >= 0, $sformatf("%s: cycle-by-cycle sequence wrong", name));
        $display("%-28s cycles = %0d  trim = %0d  cal_fail = %b", name, cycles, seen[LIMIT + 4][4:2],
                 seen[LIMIT + 4][0]);
        if (m == 0) begin
            check(cycles == ((p <= 7) ? 6 + 2 * p : 20),
                  $sformatf("%s: %0d cycles to ready, expected %0d", name, cycles, (p <= 7) ? 6 + 2 * p : 20));
            check(seen[LIMIT + 4][4:2] === ((p >= 7) ? 3'd7 : 3'(p + 1)),
                  $sformatf("%s: final trim %0d", name, seen[LIMIT + 4][4:2]));
            check(seen[LIMIT + 4][0] === (p >= 7), $sformatf("%s: cal_fail %b", name, seen[LIMIT + 4][0]));
        end
    endtask

    initial begin
        // Monitor self-test: before the first reset the outputs are X, and the watch sees it.
        repeat (2) @(posedge clk);
        check(x_before_reset > 0, "X watch saw no X before the first reset (the watch is blind)");

        // Every pass code, and never, with a clean replica.
        for (int p = 0; p <= NEVER; p++) begin
            pass_code = p;
            mode = 0;
            reset_pulse();
            if (p == NEVER) run_cal(p, 0, "pass never");
            else            run_cal(p, 0, $sformatf("pass at code %0d", p));
        end

        // Asynchronous reset in mid-calibration (trial 2's eval), then a second calibration
        // with another pass code.
        pass_code = 5;
        mode = 0;
        reset_pulse();
        repeat (8) @(posedge clk);
        #3 rst_n = 1'b0;
        #0.5 check(outs === 7'b0, $sformatf("mid-calibration reset: %s", show(outs)));
        @(posedge clk) check(outs === 7'b0, "outputs moved while rst_n low");
        pass_code = 2;
        @(posedge clk) #2 rst_n = 1'b1;
        run_cal(2, 0, "recalibration, code 2");
        // Third calibration after a completed one: a reset while ready.
        pass_code = 6;
        reset_pulse();
        run_cal(6, 0, "recalibration, code 6");

        // REP_OUT changes right at the sampling edge (design review R5).
        for (int p = 0; p <= 7; p += 3) begin
            pass_code = p;
            mode = 1;
            reset_pulse();
            run_cal(p, 1, $sformatf("edge race at code %0d", p));
        end
        // REP_OUT undecided across the sampling edge. Left out on the gate-level netlist
        // (GATE_LEVEL): its flop keeps the X, which silicon resolves within the cycle R5 gives.
`ifndef GATE_LEVEL
        for (int p = 1; p <= 7; p += 3) begin
            pass_code = p;
            mode = 2;
            reset_pulse();
            run_cal(p, 2, $sformatf("undecided at code %0d", p));
        end
`endif

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", $countones(unknown_seen));
        if (failures != 0 || unknown_seen != 0) $fatal(1, "victrip_cal bench failed");
        $finish;
    end

    initial begin
        #20000 $display("time-out");
        $display("failures = %0d", failures + 1);
        $display("unknown_outputs = %0d", $countones(unknown_seen));
        $fatal(1, "victrip_cal bench timed out");
    end
endmodule
