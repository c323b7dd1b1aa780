// Boucla column controller. One conversion takes 385 clocks: sample (S) and
// transfer (F), eight rounds of amplify (A) and hold (H), and one closing
// clock, with a clock of break-before-make wherever two switches share a node.
// Every output is a register loaded from the step that the next clock enters.
// The comparators are strobed in the last clock of F and in the clock after s1v
// opens in each H, and the digit D = comp_hi + comp_lo is taken on the edge that
// ends the strobe (comp_hi alone thus counts as D = 1, which keeps the residue
// nearest mid-range). The nine digits are shift-added into code, which changes
// only while valid is low. The static over-range detector is sampled at clock 31
// of every round, late in F and in the middle of H. Once it trips, every later
// round holds OUT and SUM at their reset levels and every later digit is 2.

`timescale 1ns / 1ps

module boucla_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       comp_hi,
    input  logic       comp_lo,
    input  logic       comp_ov,
    output logic       smp,
    output logic       fb,
    output logic       s1o,
    output logic       s1s,
    output logic       s1v,
    output logic       rst,
    output logic       pre,
    output logic       ahi,
    output logic       alo,
    output logic       bhi,
    output logic       blo,
    output logic       strobe,
    output logic [9:0] code,
    output logic       valid
);

    // Step counter: round 0 holds S and F, rounds 1 to 8 hold A(k) and H(k),
    // and round 9 is the single clock that closes the conversion.
    localparam logic [3:0] LastRound = 4'd8;
    localparam logic [3:0] DoneRound = 4'd9;
    localparam logic [5:0] FirstRoundEnd = 6'd31;
    localparam logic [5:0] RoundEnd = 6'd43;
    localparam logic [5:0] OverCheck = 6'd31;

    logic       busy, busy_next;
    logic [3:0] round, round_next;
    logic [5:0] tick, tick_next;

    logic [1:0] digit;
    logic [1:0] decision;
    logic [9:0] partial;
    logic       over, holding;

    always_comb begin
        busy_next = busy;
        round_next = round;
        tick_next = tick + 6'd1;
        if (!busy || round == DoneRound) begin
            busy_next = start;
            round_next = 4'd0;
            tick_next = 6'd0;
        end else if (tick == (round == 4'd0 ? FirstRoundEnd : RoundEnd)) begin
            round_next = round + 4'd1;
            tick_next = 6'd0;
        end
    end

    // Switch pattern of the step being entered
    logic in_sample, in_cycle, in_done, dac_on, new_round, holding_next;
    logic smp_next, fb_next, s1o_next, s1s_next, s1v_next, rst_next, pre_next;
    logic strobe_next, check_next;

    always_comb begin
        in_sample = busy_next && round_next == 4'd0;
        in_cycle = busy_next && round_next != 4'd0 && round_next <= LastRound;
        in_done = busy_next && round_next == DoneRound;

        // holding starts with the round after the detector trips
        new_round = round_next != round || !busy;
        holding_next = in_sample ? 1'b0 : (new_round ? over : holding);

        rst_next = (in_sample && tick_next <= 6'd19) || (holding_next && (in_cycle || in_done));
        pre_next = (in_sample && tick_next <= 6'd21) || (holding_next && (in_cycle || in_done));
        smp_next = in_sample && tick_next >= 6'd1 && tick_next <= 6'd20;
        s1s_next = in_sample || (in_cycle && (tick_next <= 6'd19 || holding_next))
                || (holding_next && in_done);
        dac_on = in_cycle && !holding_next && tick_next >= 6'd1 && tick_next <= 6'd20;
        s1v_next = in_cycle && !holding_next && tick_next >= 6'd22 && tick_next <= 6'd41;
        s1o_next = (in_sample && tick_next >= 6'd22) || (in_cycle && (tick_next >= 6'd22 || holding_next));
        fb_next = s1o_next || in_cycle;
        strobe_next = (in_sample && tick_next == FirstRoundEnd)
                   || (in_cycle && tick_next == RoundEnd);
        check_next = (in_sample || in_cycle) && tick_next == OverCheck;
    end

    assign decision = over ? 2'd2 : {1'b0, comp_hi} + {1'b0, comp_lo};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy <= 1'b0;
            round <= 4'd0;
            tick <= 6'd0;
            {smp, fb, s1o, s1s, s1v, rst, pre, strobe} <= '0;
            over <= 1'b0;
            holding <= 1'b0;
            {ahi, alo, bhi, blo} <= '0;
            digit <= 2'd0;
            partial <= '0;
            code <= '0;
            valid <= 1'b0;
        end else begin
            busy <= busy_next;
            round <= round_next;
            tick <= tick_next;

            smp <= smp_next;
            fb <= fb_next;
            s1o <= s1o_next;
            s1s <= s1s_next;
            s1v <= s1v_next;
            rst <= rst_next;
            pre <= pre_next;
            strobe <= strobe_next;
            holding <= holding_next;

            // Over-range, sampled once a round
            if (in_sample && tick_next == 6'd0) begin
                over <= 1'b0;
            end else if (check_next && comp_ov) begin
                over <= 1'b1;
            end

            // DAC halves from the digit of the last strobe
            ahi <= dac_on && digit != 2'd0;
            alo <= dac_on && digit == 2'd0;
            bhi <= dac_on && digit == 2'd2;
            blo <= dac_on && digit != 2'd2;

            // Decision at the end of each strobe
            if (strobe) begin
                digit <= decision;
                partial <= (round == 4'd0 ? 10'd0 : partial << 1) + {8'd0, decision};
                if (round == LastRound) begin
                    code <= (partial << 1) + {8'd0, decision};
                end
            end

            // valid drops a clock before code changes and rises a clock after,
            // so code is steady whenever valid moves
            if (busy && round == DoneRound) begin
                valid <= 1'b1;
            end else if (strobe_next && round_next == LastRound) begin
                valid <= 1'b0;
            end
        end
    end

endmodule
