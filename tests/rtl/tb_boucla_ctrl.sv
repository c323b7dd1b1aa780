// Self-checking testbench for boucla_ctrl

`timescale 1ns / 1ps

module tb_boucla_ctrl;

    localparam int Length = 385;
    localparam int FirstAmplify = 32;
    localparam int Round = 44;
    localparam real Lsb = 0.8 / 1024.0;
    localparam real OverThreshold = 2.212;

    logic clk = 1'b0;
    logic rst_n;
    logic start = 1'b0;
    logic comp_hi = 1'bx;
    logic comp_lo = 1'bx;
    logic comp_ov = 1'bx;
    logic smp, fb, s1o, s1s, s1v, rst, pre, ahi, alo, bhi, blo, strobe, valid;
    logic [9:0] code;

    boucla_ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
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
        .code(code),
        .valid(valid)
    );

    wire [22:0] outputs = {smp, fb, s1o, s1s, s1v, rst, pre, ahi, alo, bhi, blo, strobe, code, valid};

    // $isunknown of an all-zero concatenation reads 1 in Icarus 13, so x and z
    // are found through the reduction XOR instead.
    function automatic bit unknown(logic [22:0] value);
        return (^value) === 1'bx;
    endfunction

    always #25 clk = ~clk;

    int passed = 0;
    int failed = 0;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0t: %s", $time, what);
        end
    endtask

    // step is the clock within the current conversion, counted from the first
    // clock with start high, or -1 while idle.
    int step = -1;
    bit have_result = 1'b0;
    logic [9:0] last_code = '0;
    int hold_from = 99;
    bit silent_after_trip = 1'b0;

    // Residue and comparator model
    // OUT follows the charge equations with ideal capacitors, and the DAC
    // level comes from the switches the controller actually closed.
    real vin = 1.8;
    real out = 0.0;
    real offset_hi = 0.0;
    real offset_lo = 0.0;
    int digits[0:15];
    int digit_count = 0;
    int hi_only = 0;
    bit dac_fault = 1'b0;

    real out_max = 0.0;

    always @(negedge smp) out = vin;

    // OUT is preset to VRH, at the start of S and while the over-range hold lasts
    always @(posedge pre) out = 2.2;

    always @(negedge s1s) begin
        if ((ahi ^ alo) && (bhi ^ blo)) begin
            out = 2.0 * out - ((ahi ? 2.2 : 1.4) + (bhi ? 2.2 : 1.4)) / 2.0;
            if (out > out_max) out_max = out;
        end else if (rst_n && fb) begin
            dac_fault = 1'b1;
        end
    end

    // Outputs are unknown outside the strobe, so a decision taken at any
    // other time turns up as x in the DAC switches or the code.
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
        if (step >= 0 && checked_at(step + 1)) begin
            comp_ov = out > OverThreshold;
            if (comp_ov && hold_from == 99) hold_from = round_of(step + 1) + 1;
        end else begin
            comp_ov = 1'bx;
        end
    end

    // Expected schedule

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step = -1;
            have_result = 1'b0;
            last_code = '0;
        end else if (step >= 0 && step < Length - 1) begin
            step++;
        end else begin
            if (step == Length - 1) have_result = 1'b1;
            step = start ? 0 : -1;
            if (step == 0) begin
                hold_from = 99;
                out_max = 0.0;
            end
        end
    end

    function automatic bit between(int n, int low, int high);
        return n >= low && n <= high;
    endfunction

    // {smp, fb, s1o, s1s, s1v, rst, pre, strobe, dac} at clock n of a conversion
    function automatic logic [8:0] expected(int n);
        bit e_smp, e_fb, e_s1o, e_s1s, e_s1v, e_rst, e_pre, e_strobe, e_dac;
        int a;
        e_rst = between(n, 0, 19);
        e_pre = between(n, 0, 21);
        e_smp = between(n, 1, 20);
        e_fb = between(n, 22, 383);
        e_s1o = between(n, 22, 31);
        e_s1s = between(n, 0, 51);
        e_s1v = 1'b0;
        e_strobe = n == 31;
        e_dac = 1'b0;
        for (int k = 1; k <= 8; k++) begin
            a = FirstAmplify + (k - 1) * Round;
            if (k > 1 && between(n, a, a + 19)) e_s1s = 1'b1;
            if (between(n, a + 1, a + 20)) e_dac = 1'b1;
            if (between(n, a + 22, a + 41)) e_s1v = 1'b1;
            if (between(n, a + 22, a + 43)) e_s1o = 1'b1;
            if (n == a + 43) e_strobe = 1'b1;
        end
        if (n >= 0 && round_of(n) >= hold_from) begin
            {e_rst, e_pre, e_s1s} = 3'b111;
            {e_dac, e_s1v} = 2'b00;
            e_fb = n < Length - 1;
            e_s1o = n < Length - 1;
        end
        return {e_smp, e_fb, e_s1o, e_s1s, e_s1v, e_rst, e_pre, e_strobe, e_dac};
    endfunction

    // Per-conversion error counts, reported when the conversion ends
    int schedule_errors = 0;
    int overlap_errors = 0;
    int strobe_errors = 0;
    int order_errors = 0;
    int unknown_errors = 0;
    int unknown_total = 0;
    int first_step_error = -1;
    bit checking = 1'b0;

    logic p_smp, p_fb, p_s1o, p_s1s, p_s1v, p_rst, p_dac, p_strobe, p_ahi, p_alo, p_bhi, p_blo;
    wire dac = ahi | alo | bhi | blo;

    // Two switches on one node never overlap, and the one closing waits a clock
    function automatic bit apart(logic x, logic px, logic y, logic py);
        return !(x && y) && !(x && !px && py) && !(y && !py && px);
    endfunction

    int last_digit;
    bit dac_ok;
    logic [8:0] want;
    logic [8:0] got;

    always @(negedge clk) begin
        if (checking) begin
            if (unknown(outputs)) begin
                unknown_errors++;
                unknown_total++;
            end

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

            if (valid !== (step == Length - 2 || step == Length - 1 ? 1'b0 : have_result)) begin
                schedule_errors++;
            end
            if (step != Length - 1 && code !== last_code) schedule_errors++;
            last_code = code;

            if (!apart(smp, p_smp, fb, p_fb) || !apart(smp, p_smp, s1o, p_s1o)
                || !apart(smp, p_smp, dac, p_dac) || !apart(s1s, p_s1s, s1v, p_s1v)
                || !apart(s1o, p_s1o, dac, p_dac) || !apart(ahi, p_ahi, alo, p_alo)
                || !apart(bhi, p_bhi, blo, p_blo)) begin
                overlap_errors++;
            end

            if (strobe && (s1v || smp || dac)) strobe_errors++;
            if (!apart(strobe, p_strobe, s1v, p_s1v)) strobe_errors++;

            if (dac && !p_dac && !(s1s && p_s1s)) order_errors++;
            if (p_smp && !smp && p_rst) order_errors++;
            if (fb && !p_fb && p_smp) order_errors++;
        end
        {p_smp, p_fb, p_s1o, p_s1s, p_s1v, p_rst, p_dac, p_strobe} = {smp, fb, s1o, s1s, s1v, rst, dac, strobe};
        {p_ahi, p_alo, p_bhi, p_blo} = {ahi, alo, bhi, blo};
    end

    task automatic report_conversion(input string name);
        check(schedule_errors == 0,
              $sformatf("%s: switch schedule differs from the phase table (%0d clocks, first at clock %0d)",
                        name, schedule_errors, first_step_error));
        check(overlap_errors == 0, $sformatf("%s: switches on one node overlap or lack a clock gap", name));
        check(strobe_errors == 0, $sformatf("%s: strobe overlaps s1v, smp or a DAC switch", name));
        check(order_errors == 0, $sformatf("%s: s1s, rst or smp out of order", name));
        check(unknown_errors == 0, $sformatf("%s: unknown output in %0d clocks", name, unknown_errors));
        schedule_errors = 0;
        overlap_errors = 0;
        strobe_errors = 0;
        order_errors = 0;
        unknown_errors = 0;
        first_step_error = -1;
    endtask

    // One conversion result against the digits fed and the input
    task automatic check_code(input string name);
        int sum;
        real ideal;
        sum = 0;
        for (int i = 0; i < 9 && i < digit_count; i++) sum = 2 * sum + digits[i];
        check(digit_count == 9, $sformatf("%s: %0d strobes, 9 expected", name, digit_count));
        check(!dac_fault, $sformatf("%s: A ended without one DAC switch on each half", name));
        check(code == sum, $sformatf("%s: code %0d, digits give %0d", name, code, sum));
        ideal = 511.0 + (vin - 1.8) / Lsb;
        if (ideal < 0.0) ideal = 0.0;
        if (ideal > 1022.0) ideal = 1022.0;
        check(code >= ideal - 1.0 && code <= ideal + 1.0,
              $sformatf("%s: vin %.6f V gives code %0d, expected %.2f +/- 1", name, vin, code, ideal));
    endtask

    task automatic wait_step(input int n);
        do @(negedge clk); while (step != n);
    endtask

    task automatic new_conversion;
        digit_count = 0;
        dac_fault = 1'b0;
    endtask

    // A single conversion from idle, started by a one-clock start pulse
    task automatic convert(input real level, input string name);
        @(negedge clk);
        vin = level;
        new_conversion();
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        wait_step(Length - 1);
        check_code(name);
        report_conversion(name);
        repeat (3) @(negedge clk);
    endtask

    real levels[0:19];
    int seed;
    time rst_rose;

    always @(posedge rst) rst_rose = $time;

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // Reset from power-up
        #1 rst_n = 1'b0;
        #9;
        if (unknown(outputs)) unknown_total++;
        check(!unknown(outputs), "reset: unknown output while rst_n is low");
        check(outputs == '0,
              "reset: an output is high while rst_n is low");
        repeat (3) @(negedge clk);
        checking = 1'b1;
        rst_n = 1'b1;
        repeat (5) @(negedge clk);
        report_conversion("idle after reset");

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
            @(negedge clk);
            vin = 1.6;
            new_conversion();
            start = 1'b1;
            for (int i = 0; i < 3; i++) begin
                wait_step(0);
                begun[i] = rst_rose / 50;
                if (i == 2) begin
                    wait_step(100);
                    start = 1'b0;
                end
                wait_step(Length - 1);
                check_code($sformatf("back to back %0d", i));
                report_conversion($sformatf("back to back %0d", i));
                vin = vin + 0.27;
                new_conversion();
            end
            check(begun[1] - begun[0] == Length && begun[2] - begun[1] == Length,
                  $sformatf("back to back: conversions began %0d and %0d clocks apart",
                            begun[1] - begun[0], begun[2] - begun[1]));
            repeat (Length + 5) @(negedge clk);
            report_conversion("idle after start drops");
        end

        // Reset in the middle of a conversion
        begin : reset_mid_conversion
            @(negedge clk);
            vin = 2.0;
            new_conversion();
            start = 1'b1;
            wait_step(150);
            start = 1'b0;
            #7;
            rst_n = 1'b0;
            #1;
            if (unknown(outputs)) unknown_total++;
            check(!unknown(outputs), "reset mid-conversion: unknown output");
            check(outputs == '0,
                  "reset mid-conversion: an output is still high");
            repeat (2) @(negedge clk);
            report_conversion("held in reset");
            rst_n = 1'b1;
            new_conversion();
            start = 1'b1;
            @(negedge clk);
            start = 1'b0;
            wait_step(Length - 1);
            check_code("after reset");
            report_conversion("after reset");
        end

        $display("unknown_outputs = %0d", unknown_total);
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "controller testbench failed");
        $finish(0);
    end

endmodule
