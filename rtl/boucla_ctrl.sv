// Boucla column controller. It runs the column's switches through one conversion
// of 385 clocks, or through a CDS pair of two conversions whose result is the
// reset code less the signal code. Between conversions it can park the array and
// lower the analog enable, and after reset or power-down it keeps the array parked
// for a fixed count of clocks before it takes a start. Every output is a register
// loaded from the state that the next clock enters.

`timescale 1ns / 1ps

module boucla_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        cds,
    input  logic        pd,
    input  logic        comp_hi,
    input  logic        comp_lo,
    input  logic        comp_ov,
    output logic        smp,
    output logic        fb,
    output logic        s1o,
    output logic        s1s,
    output logic        s1v,
    output logic        rst,
    output logic        pre,
    output logic        ahi,
    output logic        alo,
    output logic        bhi,
    output logic        blo,
    output logic        strobe,
    output logic        en,
    output logic        sig,
    output logic [10:0] code,
    output logic        valid
);

    // Conversion steps
    // Round 0 holds S and F, rounds 1 to 8 hold A(k) and H(k), and round 9 is
    // the single clock that closes the conversion.
    localparam logic [3:0] LastRound = 4'd8;
    localparam logic [3:0] DoneRound = 4'd9;
    localparam logic [5:0] FirstRoundEnd = 6'd31;
    localparam logic [5:0] RoundEnd = 6'd43;
    localparam logic [5:0] OverCheck = 6'd31;
    localparam logic [5:0] SampleEnd = 6'd20;
    localparam logic [5:0] SignalEnd = 6'd21;

    // Parked clocks with en high after reset or power-down, before the open clock
    localparam int WakeClocks = 40;
    localparam int WakeBits = $clog2(WakeClocks);
    localparam logic [WakeBits-1:0] WakeLast = WakeBits'(WakeClocks - 1);

    // Down is parked with en low. Park is the one parked clock with en high on
    // the way down, Wake the parked clocks on the way up, and Leave the open
    // clock after a conversion that pd ends.
    typedef enum logic [2:0] {
        Down,
        Park,
        Wake,
        Leave,
        Ready,
        Convert
    } state_t;

    state_t state, state_next;
    logic [3:0] round, round_next;
    logic [5:0] tick, tick_next;
    logic [WakeBits-1:0] wake_count, wake_next;
    logic pair, pair_next;
    logic second, second_next;

    logic [1:0] digit;
    logic [1:0] decision;
    logic [9:0] partial;
    logic [9:0] result;
    logic [9:0] reset_result;
    logic       over, holding;

    // Next state
    logic closing, first_closing, begin_unit;

    always_comb begin
        state_next = state;
        round_next = round;
        tick_next = tick + 6'd1;
        wake_next = '0;
        pair_next = pair;
        second_next = second;
        begin_unit = 1'b0;

        closing = state == Convert && round == DoneRound;
        first_closing = closing && pair && !second;

        case (state)
            Down, Park: begin
                if (pd) begin
                    state_next = Down;
                end else begin
                    state_next = Wake;
                end
            end

            Wake: begin
                if (pd) begin
                    state_next = Down;
                end else if (wake_count == WakeLast) begin
                    state_next = Ready;
                end else begin
                    wake_next = wake_count + 1'b1;
                end
            end

            Leave: begin
                if (pd) begin
                    state_next = Park;
                end else begin
                    state_next = Wake;
                end
            end

            Ready: begin
                if (pd) begin
                    state_next = Leave;
                end else begin
                    begin_unit = start;
                end
            end

            Convert: begin
                if (closing) begin
                    // pd after the reset conversion abandons the pair
                    if (pd) begin
                        state_next = Leave;
                    end else if (first_closing) begin
                        second_next = 1'b1;
                        round_next = 4'd0;
                        tick_next = 6'd0;
                    end else if (start) begin
                        begin_unit = 1'b1;
                    end else begin
                        state_next = Ready;
                    end
                end else if (tick == (round == 4'd0 ? FirstRoundEnd : RoundEnd)) begin
                    round_next = round + 4'd1;
                    tick_next = 6'd0;
                end
            end

            default: state_next = Down;
        endcase

        // cds is read only here, as a unit begins
        if (begin_unit) begin
            state_next = Convert;
            pair_next = cds;
            second_next = 1'b0;
            round_next = 4'd0;
            tick_next = 6'd0;
        end

        if (state_next != Convert) begin
            round_next = 4'd0;
            tick_next = 6'd0;
        end
    end

    // Switch pattern of the step being entered
    logic in_sample, in_cycle, in_done, parked, dac_on, new_round, holding_next;
    logic smp_next, fb_next, s1o_next, s1s_next, s1v_next, rst_next, pre_next;
    logic strobe_next, check_next, sig_next, last_strobe_next;

    always_comb begin
        in_sample = state_next == Convert && round_next == 4'd0;
        in_cycle = state_next == Convert && round_next != 4'd0 && round_next <= LastRound;
        in_done = state_next == Convert && round_next == DoneRound;

        // SUM, sd1 and every gate line at a reference, with OUT pulled to VRL
        // through s1o and the C1 gate lines
        parked = state_next == Down || state_next == Park || state_next == Wake;

        // holding starts with the round after the detector trips
        new_round = round_next != round || state != Convert;
        holding_next = in_sample ? 1'b0 : (new_round ? over : holding);

        rst_next = (in_sample && tick_next <= 6'd19) || (holding_next && (in_cycle || in_done)) || parked;
        pre_next = (in_sample && tick_next <= 6'd21) || (holding_next && (in_cycle || in_done));
        smp_next = in_sample && tick_next >= 6'd1 && tick_next <= SampleEnd;
        s1s_next = in_sample || (in_cycle && (tick_next <= 6'd19 || holding_next))
                || (holding_next && in_done);
        dac_on = in_cycle && !holding_next && tick_next >= 6'd1 && tick_next <= 6'd20;
        s1v_next = (in_cycle && !holding_next && tick_next >= 6'd22 && tick_next <= 6'd41) || parked;
        s1o_next = (in_sample && tick_next >= 6'd22) || (in_cycle && (tick_next >= 6'd22 || holding_next))
                || parked;
        fb_next = s1o_next || in_cycle;
        strobe_next = (in_sample && tick_next == FirstRoundEnd)
                   || (in_cycle && tick_next == RoundEnd);
        last_strobe_next = strobe_next && round_next == LastRound;
        check_next = (in_sample || in_cycle) && tick_next == OverCheck;

        // The column line carries the signal level from the reset conversion's
        // closing clock to the end of the second S. sig falls one clock after smp
        // opens, so that a column line that follows sig at once is not sampled moving.
        sig_next = state_next == Convert && pair_next
                && (second_next ? in_sample && tick_next <= SignalEnd : in_done);
    end

    // The comparators are strobed in the last clock of F and of each H, and the
    // digit is taken on the edge that ends the strobe. comp_hi alone counts as
    // D = 1, which keeps the residue nearest mid-range. Once the detector trips,
    // every later digit is 2.
    assign decision = over ? 2'd2 : {1'b0, comp_hi} + {1'b0, comp_lo};
    assign result = (partial << 1) + {8'd0, decision};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= Down;
            round <= 4'd0;
            tick <= 6'd0;
            wake_count <= '0;
            pair <= 1'b0;
            second <= 1'b0;
            // parked with en low, so that every node of the column is held
            {smp, s1s, pre, strobe, ahi, bhi} <= '0;
            {fb, s1o, s1v, rst, alo, blo} <= '1;
            en <= 1'b0;
            sig <= 1'b0;
            over <= 1'b0;
            holding <= 1'b0;
            digit <= 2'd0;
            partial <= '0;
            reset_result <= '0;
            code <= '0;
            valid <= 1'b0;
        end else begin
            state <= state_next;
            round <= round_next;
            tick <= tick_next;
            wake_count <= wake_next;
            pair <= pair_next;
            second <= second_next;

            smp <= smp_next;
            fb <= fb_next;
            s1o <= s1o_next;
            s1s <= s1s_next;
            s1v <= s1v_next;
            rst <= rst_next;
            pre <= pre_next;
            strobe <= strobe_next;
            holding <= holding_next;
            en <= state_next != Down;
            sig <= sig_next;

            // Over-range, sampled at clock 31 of every round, late in F and in
            // the middle of H
            if (in_sample && tick_next == 6'd0) begin
                over <= 1'b0;
            end else if (check_next && comp_ov) begin
                over <= 1'b1;
            end

            // DAC halves from the digit of the last strobe
            ahi <= dac_on && digit != 2'd0;
            alo <= (dac_on && digit == 2'd0) || parked;
            bhi <= dac_on && digit == 2'd2;
            blo <= (dac_on && digit != 2'd2) || parked;

            // Shift-add of the nine digits
            if (strobe) begin
                digit <= decision;
                partial <= (round == 4'd0 ? 10'd0 : partial << 1) + {8'd0, decision};
                if (round == LastRound) begin
                    if (!pair) begin
                        code <= {1'b0, result};
                    end else if (!second) begin
                        reset_result <= result;
                    end else begin
                        code <= {1'b0, reset_result} - {1'b0, result};
                    end
                end
            end

            // valid drops a clock before code changes and rises a clock after,
            // so code is steady whenever valid moves. It stays as it was through
            // a pair's reset conversion, and falls if pd abandons the pair there.
            if (closing && !first_closing) begin
                valid <= 1'b1;
            end else if (first_closing && pd) begin
                valid <= 1'b0;
            end else if (last_strobe_next && !(pair_next && !second_next)) begin
                valid <= 1'b0;
            end
        end
    end

endmodule
