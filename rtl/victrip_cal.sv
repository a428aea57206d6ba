// -----------------------------------------------------------------------------------------
// victrip_cal.sv    Start-up calibration of the precharge trim code
// -----------------------------------------------------------------------------------------
// victrip_cal only enables: ctrl latches pre_r and makes the replica's precharge fall and its
// wordline rise on the CLK edge that ends the pre cycle, with the same drivers and edges as a
// data column (design review R4). Every output is a flop.
`timescale 1ns/1ps

module victrip_cal (
    input  logic       clk,
    input  logic       rst_n,     // asynchronous, low: restart calibration on release
    input  logic       rep_out,   // replica sense amplifier output, 1 = read-1 held
    output logic       pre_r,     // enable: precharge the replica this cycle
    output logic       eval_r,    // enable: evaluate the replica this cycle
    output logic [2:0] trim,      // precharge trim code, to every column and the replica
    output logic       ready,     // calibration done, trim final
    output logic       cal_fail   // code saturated at 7 (passed only at 7, or never)
);

    // ---- reset synchroniser: asserted asynchronously, released on the second rising edge
    logic rst_meta_n, rst_sync_n;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {rst_sync_n, rst_meta_n} <= 2'b00;
        else        {rst_sync_n, rst_meta_n} <= {rst_meta_n, 1'b1};

    // ---- trials k = 0..7: a pre cycle, then an eval cycle, both at trim = k
    // REP_OUT is caught at the edge that ends the eval cycle and acted on one cycle later
    // (design review R5), while trial k + 1's pre cycle has begun at trim = k + 1. A caught 1
    // (a read-1 held across the 10 ns window) passes, and the code in use is then k + 1, the
    // guard step. A pass at k = 7, or none by k = 7, gives trim = 7 with cal_fail = 1.
    // Edges from the release of rst_n: 2 for the synchroniser, trial k's pre cycle from edge
    // 3 + 2k, caught at 5 + 2k, judged at 6 + 2k, where ready rises: 20 at most, within the
    // limit of 24.
    logic rep_q;    // REP_OUT caught at the edge that ends an eval cycle
    logic judge;    // rep_q holds a trial's result this cycle (eval_r one cycle late)

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            pre_r    <= 1'b0;
            eval_r   <= 1'b0;
            trim     <= 3'd0;
            ready    <= 1'b0;
            cal_fail <= 1'b0;
            rep_q    <= 1'b0;
            judge    <= 1'b0;
        end else begin
            // One flop on REP_OUT, loaded only at the edge that ends an eval cycle. Only a
            // clean 1 passes: an undecided input (X in simulation) counts as no pass.
            if (eval_r) rep_q <= rep_out ? 1'b1 : 1'b0;
            judge <= eval_r;

            if (ready) begin
                // Done: hold trim, ready and cal_fail until the next reset.
            end else if (judge && (rep_q || !pre_r)) begin
                // A pass (trim already holds k + 1), or trial 7 judged with no trial after it.
                ready    <= 1'b1;
                pre_r    <= 1'b0;
                eval_r   <= 1'b0;
                cal_fail <= !pre_r;
            end else if (pre_r) begin
                pre_r  <= 1'b0;             // pre cycle of trial k -> its eval cycle
                eval_r <= 1'b1;
            end else if (eval_r) begin
                eval_r <= 1'b0;             // eval cycle of trial k -> pre cycle of k + 1
                if (trim != 3'd7) begin
                    pre_r <= 1'b1;
                    trim  <= trim + 3'd1;
                end                         // after trial 7: wait one cycle for its judgement
            end else if (!judge) begin
                pre_r <= 1'b1;              // first cycle after the synchroniser: trial 0
            end
        end
    end

endmodule
