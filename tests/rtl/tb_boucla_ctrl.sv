// Self-checking testbench for boucla_ctrl

`timescale 1ns / 1ps

module tb_boucla_ctrl;

    localparam int Length = 385;
    localparam int FirstAmplify = 32;
    localparam int Round = 44;
    localparam int SignalEnd = 21;
    localparam int WakeClocks = 40;
    localparam real Lsb = 0.8 / 1024.0;
    localparam real Vrh = 2.2;
    localparam real Vrl = 1.4;
    localparam real OverThreshold = 2.212;

    // A hung scenario ends the run with a failure instead of running forever
    localparam int ClockLimit = 400000;

    logic clk = 1'b0;
    logic rst_n;
    logic start = 1'b0;
    logic cds = 1'b0;
    logic pd = 1'b0;
    logic comp_hi = 1'bx;
    logic comp_lo = 1'bx;
    logic comp_ov = 1'bx;
    logic smp, fb, s1o, s1s, s1v, rst, pre, ahi, alo, bhi, blo, strobe, en, sig, valid;
    logic [10:0] code;

    boucla_ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .cds(cds),
        .pd(pd),
        .comp_hi(comp_hi),
        .comp_lo(comp_lo),
        .comp_ov(comp_ov),
        .smp(smp),
        .fb(fb),
        .s1o(s1o),
        .s1s(s1s),
        .s1v(s1v),
        .rst(rst),
        .pre(pre),
        .ahi(ahi),
        .alo(alo),
        .bhi(bhi),
        .blo(blo),
        .strobe(strobe),
        .en(en),
        .sig(sig),
        .code(code),
        .valid(valid)
    );

    wire [25:0] outputs = {smp, fb, s1o, s1s, s1v, rst, pre, ahi, alo, bhi, blo, strobe, en, sig, code, valid};
    wire [11:0] switches = {smp, fb, s1o, s1s, s1v, rst, pre, ahi, alo, bhi, blo, strobe};

    // rst, s1v, s1o, fb, alo and blo closed, every other switch open
    localparam logic [11:0] Parked = 12'b011011001010;

    // In reset the array is parked, en is low and there is no result
    localparam logic [25:0] InReset = {Parked, 14'd0};

    // $isunknown of an all-zero concatenation reads 1 in Icarus 13, so x and z
    // are found through the reduction XOR instead.
    function automatic bit unknown(logic [25:0] value);
        return (^value) === 1'bx;
    endfunction

    always #25 clk = ~clk;

    int passed = 0;
    int failed = 0;
    int unknown_total = 0;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0t: %s", $time, what);
        end
    endtask

    // Edges seen on the outputs
    // clocks counts every rising clock edge. A conversion's clock 0 is the
    // clock before smp closes, because smp closes only in clock 1.
    int clocks = 0;
    int begins = 0;
    int begin_edge[0:1023];
    int last_begin = -1;
    int sig_rise = -1;
    int sig_fall = -1;
    int sig_pulses = 0;
    int sig_rise_edge[0:1023];
    int sig_fall_edge[0:1023];
    int en_rise = -1;
    int en_fall = -1;

    always @(posedge clk) begin
        clocks++;
        if (clocks > ClockLimit) begin
            check(1'b0, "the run passed its clock limit");
            $display("unknown_outputs = %0d", unknown_total);
            $display("failures = %0d", failed);
            $finish(0);
        end
    end

    always @(posedge smp) begin
        last_begin = clocks - 1;
        begin_edge[begins % 1024] = last_begin;
        begins++;
    end

    always @(posedge sig) begin
        sig_rise = clocks;
        sig_rise_edge[sig_pulses % 1024] = clocks;
    end

    always @(negedge sig) begin
        sig_fall = clocks;
        if (rst_n) begin
            sig_fall_edge[sig_pulses % 1024] = clocks;
            sig_pulses++;
        end
    end

    always @(posedge en) en_rise = clocks;
    always @(negedge en) en_fall = clocks;

    // Residue and comparator model
    // OUT follows the charge equations with ideal capacitors, and the DAC
    // level comes from the switches the controller actually closed. The column
    // line carries vin, or vin_signal while sig is high.
    real vin = 1.8;
    real vin_signal = 1.8;
    real sampled = 0.0;
    real out = 0.0;
    real offset_hi = 0.0;
    real offset_lo = 0.0;
    int digits[0:15];
    int digit_count = 0;
    int hi_only = 0;
    bit dac_fault = 1'b0;
    bit preset_missing = 1'b0;
    bit sig_seen = 1'b0;

    real out_max = 0.0;

    always @(negedge clk) sig_seen = sig;

    // S ends with OUT preset to VRH, so that every gate moves up in F
    always @(negedge smp) begin
        if (out != Vrh) preset_missing = 1'b1;
        sampled = sig_seen ? vin_signal : vin;
        out = sampled;
    end

    // OUT is preset to VRH, at the start of S and while the over-range hold lasts
    always @(posedge pre) out = Vrh;

    always @(negedge s1s) begin
        if ((ahi ^ alo) && (bhi ^ blo)) begin
            out = 2.0 * out - ((ahi ? Vrh : Vrl) + (bhi ? Vrh : Vrl)) / 2.0;
            if (out > out_max) out_max = out;
        end else if (rst_n && fb) begin
            dac_fault = 1'b1;
        end
    end

    // With s1o closed, the C1 gate lines tie OUT to their references, which
    // puts OUT on VRL while the array is parked
    always @(negedge clk) begin
        if (s1o && (ahi || alo || bhi || blo)) begin
            out = ((ahi ? Vrh : Vrl) + (bhi ? Vrh : Vrl)) / 2.0;
        end
    end

    // Outputs are unknown outside the strobe, so a decision taken at any
    // other time turns up as x in the DAC switches or the code.
    int hold_from = 99;
    bit silent_after_trip = 1'b0;

    always @(posedge strobe) begin
        #5;
        comp_hi = out > 1.9 + offset_hi;
        comp_lo = out > 1.7 + offset_lo;
        if (hold_from != 99 && silent_after_trip) begin
            comp_hi = 1'b0;
            comp_lo = 1'b0;
        end
        if (digit_count < 16) begin
            digits[digit_count] = hold_from != 99 ? 2 : comp_hi + comp_lo;
        end
        digit_count++;
        if (comp_hi && !comp_lo) hi_only++;
    end

    always @(negedge strobe) begin
        #2;
        comp_hi = 1'bx;
        comp_lo = 1'bx;
    end

    // Expected sequence
    // Reset is the state after rst_n, parked with en low and no result. Off is parked with
    // en low, Parking the parked clock with en high on the way down, Waking the
    // parked clocks with en high on the way up, Opening the open clock after a
    // conversion that pd ends, and Ready the open clocks in which start is taken.
    typedef enum {Reset, Off, Parking, Waking, Opening, Ready, Busy} phase_t;

    phase_t phase = Reset;
    int step = -1;
    int waking = 0;
    bit pair = 1'b0;
    bit second = 1'b0;
    bit exp_valid = 1'b0;
    logic [10:0] exp_code = '0;
    int units = 0;
    int abandoned = 0;
    int last_sum = 0;
    int reset_sum = 0;
    real reset_sampled = 0.0;
    int conversion_errors = 0;

    function automatic int digit_sum();
        int sum;
        sum = 0;
        for (int i = 0; i < 9 && i < digit_count; i++) sum = 2 * sum + digits[i];
        return sum;
    endfunction

    function automatic real ideal_code(real level);
        real ideal;
        ideal = 511.0 + (level - 1.8) / Lsb;
        if (ideal < 0.0) ideal = 0.0;
        if (ideal > 1022.0) ideal = 1022.0;
        return ideal;
    endfunction

    task automatic begin_conversion;
        phase = Busy;
        step = 0;
        digit_count = 0;
        dac_fault = 1'b0;
        preset_missing = 1'b0;
        hold_from = 99;
        out_max = 0.0;
    endtask

    task automatic begin_unit;
        pair = cds;
        second = 1'b0;
        units++;
        begin_conversion();
    endtask

    // At the edge that enters the closing clock, when the ninth digit is known
    task automatic end_conversion;
        int sum;
        real ideal;
        sum = digit_sum();
        ideal = ideal_code(sampled);
        if (digit_count != 9 || dac_fault || preset_missing || sum < ideal - 1.0 || sum > ideal + 1.0) begin
            conversion_errors++;
            $display("at %0t: conversion of %.6f V gave %0d from %0d digits, ideal %.2f%s%s", $time,
                     sampled, sum, digit_count, ideal, dac_fault ? ", DAC fault" : "",
                     preset_missing ? ", OUT not preset when S ended" : "");
        end
        last_sum = sum;
        if (!pair) begin
            exp_code = 11'(sum);
        end else if (!second) begin
            reset_sum = sum;
            reset_sampled = sampled;
        end else begin
            exp_code = 11'(reset_sum - sum);
        end
    endtask

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase = Reset;
            step = -1;
            pair = 1'b0;
            second = 1'b0;
            exp_valid = 1'b0;
            exp_code = '0;
        end else begin
            case (phase)
                Reset, Off, Parking: begin
                    if (pd) begin
                        phase = Off;
                    end else begin
                        phase = Waking;
                        waking = 1;
                    end
                end
                Waking: begin
                    if (pd) begin
                        phase = Off;
                    end else if (waking == WakeClocks) begin
                        phase = Ready;
                    end else begin
                        waking++;
                    end
                end
                Opening: begin
                    if (pd) begin
                        phase = Parking;
                    end else begin
                        phase = Waking;
                        waking = 1;
                    end
                end
                Ready: begin
                    if (pd) begin
                        phase = Opening;
                    end else if (start) begin
                        begin_unit();
                    end
                end
                Busy: begin
                    if (step < Length - 1) begin
                        step++;
                        if (step == Length - 2 && !(pair && !second)) exp_valid = 1'b0;
                        if (step == Length - 1) end_conversion();
                    end else if (pair && !second) begin
                        if (pd) begin
                            phase = Opening;
                            exp_valid = 1'b0;
                            abandoned++;
                        end else begin
                            second = 1'b1;
                            begin_conversion();
                        end
                    end else begin
                        exp_valid = 1'b1;
                        if (pd) begin
                            phase = Opening;
                        end else if (start) begin
                            begin_unit();
                        end else begin
                            phase = Ready;
                        end
                    end
                end
            endcase
            if (phase != Busy) step = -1;
        end
    end

    // Over-range detector, and the round from which the hold is expected

    function automatic int round_of(int n);
        if (n < FirstAmplify) return 0;
        if (n >= Length - 1) return 9;
        return 1 + (n - FirstAmplify) / Round;
    endfunction

    // The detector is static, but its level is known only in the clock before
    // the edge that enters clock 31 of a round, so a sample at any other edge
    // turns up as x in the switches or the code.
    function automatic bit checked_at(int n);
        return n == 31 || (n >= FirstAmplify && n < Length - 1 && (n - FirstAmplify) % Round == 31);
    endfunction

    always @(negedge clk) begin
        if (phase == Busy && checked_at(step + 1)) begin
            comp_ov = out > OverThreshold;
            if (comp_ov && hold_from == 99) hold_from = round_of(step + 1) + 1;
        end else begin
            comp_ov = 1'bx;
        end
    end

    function automatic bit between(int n, int low, int high);
        return n >= low && n <= high;
    endfunction

    // {smp, fb, s1o, s1s, s1v, rst, pre, strobe, dac} at clock n of a conversion
    function automatic logic [8:0] expected(int n);
        bit e_smp, e_fb, e_s1o, e_s1s, e_s1v, e_rst, e_pre, e_strobe, e_dac;
        int t;
        e_rst = between(n, 0, 19);
        e_pre = between(n, 0, 21);
        e_smp = between(n, 1, 20);
        e_fb = between(n, 22, 383);
        e_s1o = between(n, 22, 31);
        e_s1s = between(n, 0, 51);
        e_s1v = 1'b0;
        e_strobe = n == 31;
        e_dac = 1'b0;

        // Clock t of A(k) and H(k), counted from the first clock of A(k)
        if (n >= FirstAmplify && n < Length - 1) begin
            t = (n - FirstAmplify) % Round;
            if (n >= FirstAmplify + Round && t <= 19) e_s1s = 1'b1;
            e_dac = between(t, 1, 20);
            e_s1v = between(t, 22, 41);
            e_s1o = t >= 22;
            e_strobe = t == Round - 1;
        end
        if (n >= 0 && round_of(n) >= hold_from) begin
            {e_rst, e_pre, e_s1s} = 3'b111;
            {e_dac, e_s1v} = 2'b00;
            e_fb = n < Length - 1;
            e_s1o = n < Length - 1;
        end
        return {e_smp, e_fb, e_s1o, e_s1s, e_s1v, e_rst, e_pre, e_strobe, e_dac};
    endfunction

    // Error counts, reported at the end of each case
    int schedule_errors = 0;
    int enable_errors = 0;
    int sig_errors = 0;
    int valid_errors = 0;
    int code_errors = 0;
    int park_errors = 0;
    int overlap_errors = 0;
    int strobe_errors = 0;
    int order_errors = 0;
    int unknown_errors = 0;
    int first_step_error = -1;
    bit checking = 1'b0;

    logic p_smp, p_fb, p_s1o, p_s1s, p_s1v, p_rst, p_dac, p_strobe, p_ahi, p_alo, p_bhi, p_blo;
    logic p_en = 1'b0;
    logic p_valid = 1'b0;
    logic [10:0] p_code = '0;
    bit p_parked = 1'b0;
    bit p_open = 1'b1;
    wire dac = ahi | alo | bhi | blo;

    // Two switches on one node never overlap, and the one closing waits a clock
    function automatic bit apart(logic x, logic px, logic y, logic py);
        return !(x && y) && !(x && !px && py) && !(y && !py && px);
    endfunction

    int last_digit;
    bit dac_ok;
    bit parked_now;
    bit open_now;
    logic [8:0] want;
    logic [8:0] got;
    logic [11:0] want_switches;
    logic want_en;
    logic want_sig;

    always @(negedge clk) begin
        parked_now = switches === Parked;
        open_now = switches === '0;
        if (checking) begin
            if (unknown(outputs)) begin
                unknown_errors++;
                unknown_total++;
            end

            // Switches, en and sig against the expected sequence
            want_en = !(phase == Reset || phase == Off);
            want_sig = phase == Busy && pair && (second ? step <= SignalEnd : step == Length - 1);
            if (phase == Busy) begin
                want = expected(step);
                got = {smp, fb, s1o, s1s, s1v, rst, pre, strobe, dac};
                if (got !== want) begin
                    schedule_errors++;
                    if (first_step_error < 0) first_step_error = step;
                end
                last_digit = digit_count > 0 && digit_count <= 16 ? digits[digit_count - 1] : 0;
                dac_ok = !dac || (ahi === (last_digit != 0) && alo === (last_digit == 0)
                                  && bhi === (last_digit == 2) && blo === (last_digit != 2));
                if (!dac_ok) schedule_errors++;
            end else begin
                case (phase)
                    Reset, Off, Parking, Waking: want_switches = Parked;
                    default: want_switches = '0;
                endcase
                if (switches !== want_switches) begin
                    schedule_errors++;
                    if (first_step_error < 0) first_step_error = -2;
                end
            end
            if (en !== want_en) enable_errors++;
            if (sig !== want_sig) sig_errors++;

            // valid and code against the results of whole units
            if (valid !== exp_valid) valid_errors++;
            if (code !== exp_code) code_errors++;
            if (phase != Reset && code !== p_code && !(valid === 1'b0 && p_valid === 1'b0)) code_errors++;

            // An open clock between parking and anything else, and en moving only
            // with the array parked
            if (parked_now && !p_parked && !p_open && phase != Reset) park_errors++;
            if (p_parked && !parked_now && !open_now) park_errors++;
            if (phase != Reset) begin
                if (p_en === 1'b1 && en === 1'b0 && !(parked_now && p_parked)) enable_errors++;
                if (p_en === 1'b0 && en === 1'b1 && !parked_now) enable_errors++;
            end
            if (en !== 1'b1 && !parked_now && !open_now) enable_errors++;

            // Parking closes s1o with the DAC's VRL switches on purpose, and
            // rst_n parks the array at once
            if (!parked_now && phase != Reset) begin
                if (!apart(smp, p_smp, fb, p_fb) || !apart(smp, p_smp, s1o, p_s1o)
                    || !apart(smp, p_smp, dac, p_dac) || !apart(s1s, p_s1s, s1v, p_s1v)
                    || !apart(s1o, p_s1o, dac, p_dac) || !apart(ahi, p_ahi, alo, p_alo)
                    || !apart(bhi, p_bhi, blo, p_blo)) begin
                    overlap_errors++;
                end
                if (dac && !p_dac && !(s1s && p_s1s)) order_errors++;
                if (p_smp && !smp && p_rst) order_errors++;
                if (fb && !p_fb && p_smp) order_errors++;
            end

            if (strobe && (s1v || smp || dac)) strobe_errors++;
            if (!apart(strobe, p_strobe, s1v, p_s1v)) strobe_errors++;
        end
        {p_smp, p_fb, p_s1o, p_s1s, p_s1v, p_rst, p_dac, p_strobe} = {smp, fb, s1o, s1s, s1v, rst, dac, strobe};
        {p_ahi, p_alo, p_bhi, p_blo} = {ahi, alo, bhi, blo};
        {p_en, p_valid, p_code} = {en, valid, code};
        p_parked = parked_now;
        p_open = open_now;
    end

    task automatic report(input string name);
        check(schedule_errors == 0,
              $sformatf("%s: switch schedule differs from the phase table (%0d clocks, first at clock %0d)",
                        name, schedule_errors, first_step_error));
        check(enable_errors == 0, $sformatf("%s: en wrong or moving off the parked array in %0d clocks",
                                            name, enable_errors));
        check(sig_errors == 0, $sformatf("%s: sig wrong in %0d clocks", name, sig_errors));
        check(valid_errors == 0, $sformatf("%s: valid wrong in %0d clocks", name, valid_errors));
        check(code_errors == 0, $sformatf("%s: code wrong or moving while valid is high in %0d clocks",
                                          name, code_errors));
        check(park_errors == 0, $sformatf("%s: no open clock between the parked array and other switches", name));
        check(conversion_errors == 0, $sformatf("%s: %0d conversions off their input or their digits",
                                                name, conversion_errors));
        check(overlap_errors == 0, $sformatf("%s: switches on one node overlap or lack a clock gap", name));
        check(strobe_errors == 0, $sformatf("%s: strobe overlaps s1v, smp or a DAC switch", name));
        check(order_errors == 0, $sformatf("%s: s1s, rst or smp out of order", name));
        check(unknown_errors == 0, $sformatf("%s: unknown output in %0d clocks", name, unknown_errors));
        schedule_errors = 0;
        enable_errors = 0;
        sig_errors = 0;
        valid_errors = 0;
        code_errors = 0;
        park_errors = 0;
        conversion_errors = 0;
        overlap_errors = 0;
        strobe_errors = 0;
        order_errors = 0;
        unknown_errors = 0;
        first_step_error = -1;
    endtask

    // One single conversion against the digits fed and the input
    task automatic check_code(input string name);
        int sum;
        real ideal;
        sum = digit_sum();
        check(digit_count == 9, $sformatf("%s: %0d strobes, 9 expected", name, digit_count));
        check(!dac_fault, $sformatf("%s: A ended without one DAC switch on each half", name));
        check(code == sum, $sformatf("%s: code %0d, digits give %0d", name, code, sum));
        ideal = ideal_code(vin);
        check(code >= ideal - 1.0 && code <= ideal + 1.0,
              $sformatf("%s: vin %.6f V gives code %0d, expected %.2f +/- 1", name, vin, code, ideal));
    endtask

    // A pair's result against both conversions and both levels
    task automatic check_pair(input string name);
        int difference;
        real ideal;
        difference = $signed(code);
        ideal = ideal_code(vin) - ideal_code(vin_signal);
        check(digit_count == 9, $sformatf("%s: %0d strobes in the signal conversion, 9 expected", name, digit_count));
        check(difference == reset_sum - digit_sum(),
              $sformatf("%s: code %0d, digits give %0d - %0d", name, difference, reset_sum, digit_sum()));
        check(difference >= ideal - 2.0 && difference <= ideal + 2.0,
              $sformatf("%s: %.6f V less %.6f V gives %0d, expected %.2f +/- 2", name, vin, vin_signal,
                        difference, ideal));
    endtask

    // At falling edges, until clock n of a conversion (of the pair's signal
    // conversion if in_second is set)
    task automatic wait_step(input int n, input bit in_second = 1'b0);
        do @(negedge clk); while (!(phase == Busy && step == n && second == in_second));
    endtask

    task automatic wait_phase(input phase_t target);
        do @(negedge clk); while (phase != target);
    endtask

    task automatic wait_ready;
        while (phase != Ready) @(negedge clk);
    endtask

    // A single conversion from idle, started by a one-clock start pulse. cds
    // rises after the start edge, which must change nothing.
    task automatic convert(input real level, input string name);
        wait_ready();
        @(negedge clk);
        vin = level;
        cds = 1'b0;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        cds = 1'b1;
        wait_step(Length - 1);
        cds = 1'b0;
        check_code(name);
        report(name);
        repeat (3) @(negedge clk);
    endtask

    // A CDS pair from idle, started by a one-clock start pulse. cds falls after
    // the start edge, which must change nothing.
    task automatic start_pair(input real reset_level, input real signal_level);
        wait_ready();
        @(negedge clk);
        vin = reset_level;
        vin_signal = signal_level;
        cds = 1'b1;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        cds = 1'b0;
    endtask

    // pd falls with start high: the conversion must begin exactly after the
    // wake count and the open clock, and convert correctly. Returns the edge
    // at which pd was seen low.
    task automatic convert_after_wake(input string name, output int dropped);
        pd = 1'b0;
        start = 1'b1;
        dropped = clocks + 1;
        wait_step(1);
        start = 1'b0;
        check(last_begin - dropped == WakeClocks + 1,
              $sformatf("%s: conversion began %0d clocks after pd fell", name, last_begin - dropped));
        wait_step(Length - 1);
        check_code($sformatf("conversion after %s", name));
        report(name);
    endtask

    // A whole CDS pair, with sig timed against its two conversions
    task automatic convert_pair(input real reset_level, input real signal_level, input string name);
        int first;
        start_pair(reset_level, signal_level);
        wait_step(1);
        first = last_begin;
        wait_step(Length - 1, 1'b1);
        check_pair(name);
        check(last_begin - first == Length,
              $sformatf("%s: signal conversion began %0d clocks after the reset conversion", name, last_begin - first));
        check(sig_rise == first + Length - 1 && sig_fall == last_begin + SignalEnd + 1,
              $sformatf("%s: sig high from edge %0d to %0d of the pair, %0d to %0d expected", name,
                        sig_rise - first, sig_fall - first, Length - 1, Length + SignalEnd + 1));
        report(name);
        repeat (3) @(negedge clk);
    endtask

    // pd raised at clock at of a single conversion, or of a pair's reset or
    // signal conversion, and held until the column is off. It then falls with
    // start high, and the next conversion must begin after the wake count.
    task automatic power_down_at(input bit pair_mode, input bit in_second, input int at, input string name);
        bit abandon;
        int dropped;
        logic [10:0] code_before;
        bit valid_before;
        abandon = pair_mode && !in_second;
        wait_ready();
        @(negedge clk);
        vin = 1.62;
        vin_signal = 1.93;
        cds = pair_mode;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        cds = 1'b0;
        wait_step(at, in_second);
        code_before = code;
        valid_before = valid;
        pd = 1'b1;
        wait_phase(Off);
        repeat (3) @(negedge clk);
        check(en === 1'b0 && switches === Parked, $sformatf("%s: not parked with en low", name));
        check(en_fall - last_begin == Length + 2,
              $sformatf("%s: en fell %0d clocks after the last conversion began", name, en_fall - last_begin));
        if (abandon) begin
            check(valid === 1'b0 && code === code_before,
                  $sformatf("%s: abandoned pair left valid %b and code %0d (was %0d)", name, valid, code, code_before));
            check(valid_before === 1'b1, $sformatf("%s: no earlier result to drop", name));
        end else if (pair_mode) begin
            check(valid === 1'b1 && $signed(code) == reset_sum - last_sum,
                  $sformatf("%s: pair gave valid %b and code %0d", name, valid, $signed(code)));
        end else begin
            check(valid === 1'b1 && code == last_sum,
                  $sformatf("%s: conversion gave valid %b and code %0d", name, valid, code));
        end

        // Wake with start held high
        pd = 1'b0;
        start = 1'b1;
        dropped = clocks + 1;
        wait_step(1);
        start = 1'b0;
        check(last_begin - dropped == WakeClocks + 1 && en_rise == dropped,
              $sformatf("%s: en rose %0d and the next conversion began %0d clocks after pd fell", name,
                        en_rise - dropped, last_begin - dropped));
        if (abandon) check(valid === 1'b0, $sformatf("%s: valid rose before a new result", name));
        wait_step(Length - 1);
        check_code($sformatf("%s, next conversion", name));
        report(name);
    endtask

    // The clocks of a conversion at which power-down is asked for: one in S,
    // one in F, one in each A(k) and H(k), and the closing clock
    int phase_clock[0:18];
    string phase_name[0:18];

    task automatic fill_phase_clocks;
        int a;
        phase_clock[0] = 10;
        phase_name[0] = "S";
        phase_clock[1] = 27;
        phase_name[1] = "F";
        for (int k = 1; k <= 8; k++) begin
            a = FirstAmplify + (k - 1) * Round;
            phase_clock[2 * k] = a + 10;
            phase_name[2 * k] = $sformatf("A(%0d)", k);
            phase_clock[2 * k + 1] = a + 30;
            phase_name[2 * k + 1] = $sformatf("H(%0d)", k);
        end
        phase_clock[18] = Length - 1;
        phase_name[18] = "closing clock";
    endtask

    // Units run back to back while start is high, with the mode of each unit
    // from plan and cds random in all other clocks
    bit cds_noise = 1'b0;
    bit plan[0:15];
    int plan_length = 0;
    int plan_base = 0;
    int noise_seed = 11;

    always @(negedge clk) begin
        if (cds_noise) begin
            if (phase == Ready || (phase == Busy && step == Length - 1 && !(pair && !second))) begin
                cds = units - plan_base < plan_length ? plan[units - plan_base] : 1'b0;
            end else begin
                cds = $random(noise_seed);
            end
        end
    end

    real levels[0:19];
    int seed;

    initial begin
        $timeformat(-9, 0, " ns", 0);
        fill_phase_clocks();

        // Reset from power-up
        #1 rst_n = 1'b0;
        #9;
        if (unknown(outputs)) unknown_total++;
        check(!unknown(outputs), "reset: unknown output while rst_n is low");
        check(outputs === InReset, "reset: the outputs are not parked with en low while rst_n is low");
        repeat (3) @(negedge clk);
        checking = 1'b1;

        // Wake-up after reset, with start already high
        begin : wake_after_reset
            int released;
            vin = 1.8052;
            start = 1'b1;
            rst_n = 1'b1;
            released = clocks + 1;
            repeat (5) @(negedge clk);
            check(en === 1'b1 && switches === Parked, "wake after reset: not parked with en high");
            wait_step(1);
            start = 1'b0;
            check(en_rise == released, $sformatf("wake after reset: en rose %0d clocks after release",
                                                 en_rise - released));
            check(last_begin - released == WakeClocks + 1,
                  $sformatf("wake after reset: first conversion began %0d clocks after release, %0d expected",
                            last_begin - released, WakeClocks + 1));
            wait_step(Length - 1);
            check_code("first conversion after reset");
            report("wake after reset");
        end

        // Full scale, mid-scale and digit boundaries, ideal comparators
        levels = '{1.4, 1.8, 2.2, 1.4 + 0.5 * Lsb, 2.2 - 0.5 * Lsb, 1.7, 1.9, 1.7 - 1.0e-4, 1.7 + 1.0e-4,
                   1.9 - 1.0e-4, 1.9 + 1.0e-4, 1.55, 1.55 + 1.0e-4, 2.05, 2.05 - 1.0e-4, 1.8 + Lsb,
                   1.8 - Lsb, 1.625, 1.975, 1.8 + 0.5 * Lsb};
        foreach (levels[i]) begin
            convert(levels[i], $sformatf("vin %.6f V", levels[i]));
        end

        seed = 7;
        for (int i = 0; i < 12; i++) begin
            convert(1.4 + 0.8 * ($unsigned($random(seed)) % 100000) / 100000.0, $sformatf("random input %0d", i));
        end

        // Comparator offsets inside the redundancy
        offset_hi = 0.08;
        offset_lo = -0.08;
        foreach (levels[i]) convert(levels[i], $sformatf("offsets +80/-80 mV, vin %.6f V", levels[i]));
        offset_hi = -0.08;
        offset_lo = 0.08;
        foreach (levels[i]) convert(levels[i], $sformatf("offsets -80/+80 mV, vin %.6f V", levels[i]));

        // comp_hi without comp_lo counts as D = 1
        offset_hi = -0.15;
        offset_lo = 0.15;
        hi_only = 0;
        foreach (levels[i]) convert(levels[i], $sformatf("crossed offsets, vin %.6f V", levels[i]));
        check(hi_only > 0, "crossed offsets gave no comp_hi without comp_lo");
        offset_hi = 0.0;
        offset_lo = 0.0;

        // Over range: the detector trips in F or in a later H, OUT and SUM are held
        // from the next round on, every later digit is 2, and a residue that passed
        // the detector has been doubled only once more
        begin : over_range
            real over_levels[0:6];
            over_levels = '{2.205, 2.25, 2.3, 2.2 + 0.5 * Lsb, 2.2 + 4.0 * Lsb, 2.5, 2.2 + 0.08 * Lsb};
            // The last level trips only in H(8), so the hold starts in the closing clock
            foreach (over_levels[i]) begin
                convert(over_levels[i], $sformatf("over range, vin %.6f V", over_levels[i]));
                check(hold_from <= 9, $sformatf("over range, vin %.6f V: the column was never held", over_levels[i]));
                check(out_max <= 2.2 + 2.0 * (OverThreshold - 2.2) || out_max <= over_levels[i],
                      $sformatf("over range, vin %.6f V: residue reached %.4f V", over_levels[i], out_max));
            end
            check(hold_from == 9, $sformatf("over range just above VRH: hold from round %0d, 9 expected", hold_from));

            // Digits after the trip are 2 whatever the comparators say
            silent_after_trip = 1'b1;
            convert(2.205, "over range, comparators low after the trip");
            check(hold_from <= 9, "over range, comparators low: the column was never held");
            silent_after_trip = 1'b0;
            convert(2.2, "full scale, no trip");
            check(hold_from == 99, "full scale: the detector tripped at VRH");
            convert(1.8052, "mid-scale after over range");
            convert(1.3, "under range");
            convert(1.8052, "mid-scale after under range");
        end

        // Back to back while start is high, then start drops mid-conversion
        begin : back_to_back
            int begun[0:2];
            wait_ready();
            @(negedge clk);
            vin = 1.6;
            start = 1'b1;
            for (int i = 0; i < 3; i++) begin
                wait_step(1);
                begun[i] = last_begin;
                if (i == 2) begin
                    wait_step(100);
                    start = 1'b0;
                end
                wait_step(Length - 1);
                check_code($sformatf("back to back %0d", i));
                report($sformatf("back to back %0d", i));
                vin = vin + 0.27;
            end
            check(begun[1] - begun[0] == Length && begun[2] - begun[1] == Length,
                  $sformatf("back to back: conversions began %0d and %0d clocks apart",
                            begun[1] - begun[0], begun[2] - begun[1]));
            repeat (Length + 5) @(negedge clk);
            report("idle after start drops");
        end

        // Reset in the middle of a conversion
        begin : reset_mid_conversion
            wait_ready();
            @(negedge clk);
            vin = 2.0;
            start = 1'b1;
            wait_step(150);
            start = 1'b0;
            #7;
            rst_n = 1'b0;
            #1;
            if (unknown(outputs)) unknown_total++;
            check(!unknown(outputs), "reset mid-conversion: unknown output");
            check(outputs === InReset, "reset mid-conversion: the outputs are not parked with en low");
            repeat (2) @(negedge clk);
            report("held in reset");
            rst_n = 1'b1;
            start = 1'b1;
            wait_step(0);
            start = 1'b0;
            wait_step(Length - 1);
            check_code("after reset");
            report("after reset");
        end

        // CDS pairs: zero swing, the extremes of the 11-bit result, and others
        begin : pairs
            real zero_levels[0:8];
            real reset_levels[0:9];
            real signal_levels[0:9];
            zero_levels = '{1.4, 1.55, 1.7, 1.8, 1.8052, 1.9, 2.05, 2.2, 2.3};
            foreach (zero_levels[i]) begin
                convert_pair(zero_levels[i], zero_levels[i], $sformatf("zero swing at %.4f V", zero_levels[i]));
                check(code === 11'd0, $sformatf("zero swing at %.4f V: code %0d", zero_levels[i], $signed(code)));
            end

            reset_levels = '{2.2, 2.205, 2.25, 2.3, 2.5, 2.2, 2.3, 2.2 - 0.4 * Lsb, 2.2, 2.25};
            signal_levels = '{1.4, 1.4, 1.3, 1.3, 1.3, 1.35, 1.4, 1.4, 1.4 + 0.4 * Lsb, 1.4};
            foreach (reset_levels[i]) begin
                convert_pair(reset_levels[i], signal_levels[i],
                             $sformatf("largest swing, %.4f V less %.4f V", reset_levels[i], signal_levels[i]));
                check(code === 11'd1022, $sformatf("largest swing, %.4f V less %.4f V: code %0d, +1022 expected",
                                                   reset_levels[i], signal_levels[i], $signed(code)));
                convert_pair(signal_levels[i], reset_levels[i],
                             $sformatf("negative swing, %.4f V less %.4f V", signal_levels[i], reset_levels[i]));
                check($signed(code) == -1022, $sformatf("negative swing, %.4f V less %.4f V: code %0d, -1022 expected",
                                                        signal_levels[i], reset_levels[i], $signed(code)));
            end

            convert_pair(2.0, 1.7, "pair, 2.0 V less 1.7 V");
            convert_pair(1.8052, 1.8052 - 3.0 * Lsb, "pair, three LSB of swing");
            convert_pair(1.6, 2.1, "pair, 1.6 V less 2.1 V");
            seed = 21;
            for (int i = 0; i < 8; i++) begin
                convert_pair(1.4 + 0.8 * ($unsigned($random(seed)) % 100000) / 100000.0,
                             1.4 + 0.8 * ($unsigned($random(seed)) % 100000) / 100000.0,
                             $sformatf("random pair %0d", i));
            end

            offset_hi = 0.08;
            offset_lo = -0.08;
            convert_pair(1.9, 1.9, "zero swing at 1.9 V, offsets +80/-80 mV");
            check(code === 11'd0, "zero swing with offsets: code not 0");
            convert_pair(2.1, 1.55, "pair with offsets +80/-80 mV");
            offset_hi = 0.0;
            offset_lo = 0.0;

            // A single conversion after pairs is zero-extended again
            convert(2.2, "single full scale after pairs");
            check(code === 11'd1022, "single full scale after pairs: code not 1022");
        end

        // Modes change between units while start stays high, and cds moves at
        // random inside every unit
        begin : mode_changes
            int first_unit;
            int first_begin;
            int first_pulse;
            int conversions;
            int at;
            int pairs_seen;
            bit sig_ok;
            plan = '{1'b0, 1'b1, 1'b1, 1'b0, 1'b1, 1'b0, 1'b0, 1'b1, 1'b1, 1'b0,
                     1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0};
            plan_length = 10;
            wait_ready();
            @(negedge clk);
            vin = 2.02;
            vin_signal = 1.51;
            first_unit = units;
            first_begin = begins;
            first_pulse = sig_pulses;
            plan_base = units;
            cds_noise = 1'b1;
            start = 1'b1;
            while (units - plan_base < plan_length) @(negedge clk);
            start = 1'b0;
            wait_step(Length - 1, plan[plan_length - 1]);
            repeat (2) @(negedge clk);
            cds_noise = 1'b0;
            cds = 1'b0;
            report("mode changes while start is high");

            // Every conversion follows the last with no gap, and sig marks each pair
            conversions = 0;
            foreach (plan[i]) if (i < plan_length) conversions += plan[i] ? 2 : 1;
            check(begins - first_begin == conversions,
                  $sformatf("mode changes: %0d conversions, %0d expected", begins - first_begin, conversions));
            for (int i = first_begin + 1; i < begins; i++) begin
                check(begin_edge[i % 1024] - begin_edge[(i - 1) % 1024] == Length,
                      $sformatf("mode changes: conversion %0d began %0d clocks after the one before",
                                i - first_begin, begin_edge[i % 1024] - begin_edge[(i - 1) % 1024]));
            end
            at = first_begin;
            pairs_seen = 0;
            sig_ok = 1'b1;
            for (int i = 0; i < plan_length; i++) begin
                if (plan[i]) begin
                    if (sig_rise_edge[(first_pulse + pairs_seen) % 1024] != begin_edge[at % 1024] + Length - 1
                        || sig_fall_edge[(first_pulse + pairs_seen) % 1024]
                           != begin_edge[(at + 1) % 1024] + SignalEnd + 1) begin
                        sig_ok = 1'b0;
                    end
                    pairs_seen++;
                    at += 2;
                end else begin
                    at += 1;
                end
            end
            check(sig_pulses - first_pulse == pairs_seen && sig_ok,
                  $sformatf("mode changes: %0d sig pulses for %0d pairs, or one at the wrong clocks",
                            sig_pulses - first_pulse, pairs_seen));
        end

        // Reset in the middle of either conversion of a pair
        begin : reset_in_pair
            int at_clock[0:2];
            bit at_second[0:2];
            at_clock = '{150, 10, 200};
            at_second = '{1'b0, 1'b1, 1'b1};
            for (int i = 0; i < 3; i++) begin
                start_pair(2.1, 1.5);
                wait_step(at_clock[i], at_second[i]);
                #7;
                rst_n = 1'b0;
                #1;
                if (unknown(outputs)) unknown_total++;
                check(!unknown(outputs) && outputs === InReset,
                      $sformatf("reset at clock %0d of the %s conversion: not parked with en low", at_clock[i],
                                at_second[i] ? "signal" : "reset"));
                repeat (2) @(negedge clk);
                rst_n = 1'b1;
                wait_ready();
                report($sformatf("reset at clock %0d of the %s conversion", at_clock[i],
                                 at_second[i] ? "signal" : "reset"));
                check(valid === 1'b0 && code === 11'd0, "reset in a pair: a result survived");
                convert_pair(2.1, 1.5, "pair after a reset in a pair");
            end
        end

        // Power-down asked for in every phase of a single conversion, of a
        // pair's reset conversion (which abandons the pair) and of its signal
        // conversion
        for (int i = 0; i < 19; i++) begin
            power_down_at(1'b0, 1'b0, phase_clock[i], $sformatf("pd in %s, single", phase_name[i]));
        end
        for (int i = 0; i < 19; i++) begin
            power_down_at(1'b1, 1'b0, phase_clock[i], $sformatf("pd in %s, reset conversion of a pair",
                                                               phase_name[i]));
        end
        for (int i = 0; i < 19; i++) begin
            power_down_at(1'b1, 1'b1, phase_clock[i], $sformatf("pd in %s, signal conversion of a pair",
                                                               phase_name[i]));
        end
        check(abandoned == 19, $sformatf("%0d pairs abandoned, 19 expected", abandoned));

        // A pd pulse that ends before the closing clock is never taken
        begin : pd_not_taken
            int abandoned_before;
            abandoned_before = abandoned;
            start_pair(1.75, 1.6);
            wait_step(Length - 2);
            pd = 1'b1;
            @(negedge clk);
            pd = 1'b0;
            wait_step(200, 1'b1);
            pd = 1'b1;
            repeat (20) @(negedge clk);
            pd = 1'b0;
            wait_step(Length - 1, 1'b1);
            check_pair("pd pulses inside a pair");
            check(abandoned == abandoned_before, "pd pulses inside a pair: the pair was abandoned");
            repeat (3) @(negedge clk);
            check(en === 1'b1 && phase == Ready, "pd pulses inside a pair: the column powered down");
            report("pd pulses inside a pair");
        end

        // Power-down while idle, for one, two and several clocks
        begin : pd_idle
            int lengths[0:3];
            int dropped;
            lengths = '{1, 2, 3, 12};
            foreach (lengths[i]) begin
                wait_ready();
                @(negedge clk);
                pd = 1'b1;
                repeat (lengths[i]) @(negedge clk);
                convert_after_wake($sformatf("pd idle for %0d clocks", lengths[i]), dropped);
                check(lengths[i] < 3 || en_fall == dropped - lengths[i] + 2,
                      $sformatf("pd idle for %0d clocks: en fell %0d clocks after pd was taken",
                                lengths[i], en_fall - (dropped - lengths[i])));
            end
        end

        // pd during a wake-up drops en at once. The last case is the open
        // clock, in which the column is ready, so it parks again first.
        begin : pd_waking
            int at[0:5];
            int dropped;
            int raised;
            at = '{0, 1, 20, 38, 39, 40};
            foreach (at[i]) begin
                wait_ready();
                @(negedge clk);
                pd = 1'b1;
                wait_phase(Off);
                @(negedge clk);
                pd = 1'b0;
                repeat (at[i] + 1) @(negedge clk);
                pd = 1'b1;
                raised = clocks + 1;
                repeat (4) @(negedge clk);
                check(en === 1'b0 && switches === Parked,
                      $sformatf("pd at wake clock %0d: not parked with en low", at[i]));
                check(en_fall == raised + (at[i] == WakeClocks ? 2 : 0),
                      $sformatf("pd at wake clock %0d: en fell %0d clocks after pd was taken",
                                at[i], en_fall - raised));
                convert_after_wake($sformatf("pd at wake clock %0d", at[i]), dropped);
            end
        end

        // Reset while powered down with pd high parks the column with en low
        begin : reset_with_pd
            wait_ready();
            @(negedge clk);
            pd = 1'b1;
            repeat (5) @(negedge clk);
            #7;
            rst_n = 1'b0;
            #1;
            check(outputs === InReset, "reset with pd high: not parked with en low");
            repeat (2) @(negedge clk);
            rst_n = 1'b1;
            repeat (3) @(negedge clk);
            check(en === 1'b0 && switches === Parked, "reset with pd high: not parked with en low");
            pd = 1'b0;
            wait_ready();
            convert(1.45, "conversion after reset with pd high");
            report("reset with pd high");
        end

        $display("unknown_outputs = %0d", unknown_total);
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "controller testbench failed");
        $finish(0);
    end

endmodule
