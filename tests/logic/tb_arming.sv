`timescale 1ns/1ps

module tb_arming;

    localparam realtime PERIOD = 100;
    localparam realtime ARM_TIME = 12800;
    localparam realtime OPEN_TIME = 13600;
    localparam int WAKE_CYCLES = 140;

    logic        clk = 0, rst_n = 1, pd = 0, read = 0, sin = 0;
    logic        hit_l = 0, hit_h = 0;
    logic        pd_analog, fe_reset, csa_reset, preset, armed, sout;
    logic [11:0] count;

    pixel_logic dut (
        .clk, .rst_n, .pd, .read, .sin, .hit_l, .hit_h,
        .pd_analog, .fe_reset, .csa_reset, .preset, .armed, .sout, .count
    );

    int checks = 0, failures = 0;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            if (failures <= 20) $display("%0t: %s", $realtime, what);
        end
    endtask

    // every change of the counter, to catch a double strobe
    int count_changes = 0;

    always @(count) count_changes++;

    // rising edges at PERIOD, 2 PERIOD, ... after the call
    task automatic run_clock(input int cycles);
        repeat (cycles) begin
            #(PERIOD / 2) clk = 1;
            #(PERIOD / 2) clk = 0;
        end
    endtask

    task automatic start_clock_low;
        #(PERIOD / 2);
    endtask

    task automatic power_down_and_clear;
        pd = 1;
        hit_l = 0;
        hit_h = 0;
        #200 rst_n = 0;
        #20 rst_n = 1;
        #200;
    endtask

    task automatic pulse(input realtime width);
        hit_l = 1;
        #(width) hit_l = 0;
    endtask

    // wake sequence
    task automatic wait_until(input realtime moment);
        #(moment - $realtime);
    endtask

    task automatic wake_timing;
        realtime released;

        power_down_and_clear();
        check(fe_reset && csa_reset && preset && !armed && pd_analog,
              "outputs in power-down");
        pd = 0;
        released = $realtime;
        fork
            begin
                #(PERIOD / 2);
                run_clock(340);
            end
            begin
                #1 check(!pd_analog && fe_reset && csa_reset && preset && !armed,
                         "outputs after release");
                wait_until(released + 2999);
                check(fe_reset, "fe_reset before 3.0 us");
                wait_until(released + 3001);
                check(!fe_reset && preset && csa_reset, "fe_reset after 3.0 us");
                wait_until(released + 4499);
                check(preset, "preset before 4.5 us");
                wait_until(released + 4501);
                check(!preset && csa_reset, "preset after 4.5 us");
                wait_until(released + 5999);
                check(csa_reset, "csa_reset before 6.0 us");
                wait_until(released + 6001);
                check(!csa_reset && !armed, "csa_reset after 6.0 us");
                wait_until(released + 12799);
                check(!armed, "armed before 12.8 us");
                wait_until(released + 12801);
                check(armed && !fe_reset && !csa_reset && !preset, "armed after 12.8 us");
                wait_until(released + 33000);
                check(armed && !fe_reset && !csa_reset && !preset && !pd_analog,
                      "timer holds once the window opens");
            end
        join
        pd = 1;
        #1 check(!armed && pd_analog && fe_reset && csa_reset && preset,
                 "pd disarms and restores power-down outputs");
    endtask

    // a hit_l pulse placed against arming and the end of the blank, then a good pulse
    task automatic arming_case(input int width, input int offset);
        int expected;

        power_down_and_clear();
        pd = 0;
        fork
            begin
                start_clock_low();
                run_clock(WAKE_CYCLES);
            end
            begin
                #(ARM_TIME + offset);
                pulse(width);
            end
        join
        #500;
        expected = ARM_TIME + offset > OPEN_TIME;
        check(count == expected,
              $sformatf("width %0d ns at %0d ns from arming: count %0d, expected %0d",
                        width, offset, count, expected));
        #1000 pulse(300);
        #200 check(count == expected + 1,
                   $sformatf("good pulse after width %0d ns at %0d ns: count %0d",
                             width, offset, count));
    endtask

    // hit_l rising 1 ns either side of the edge that ends the blank
    task automatic blank_end_case(input realtime offset);
        int expected;

        power_down_and_clear();
        pd = 0;
        fork
            begin
                start_clock_low();
                run_clock(WAKE_CYCLES);
            end
            begin
                #(OPEN_TIME + offset);
                pulse(300);
            end
        join
        #500;
        expected = offset > 0;
        check(count == expected,
              $sformatf("hit_l %.1f ns from the end of the blank: count %0d, expected %0d",
                        offset, count, expected));
        #1000 pulse(300);
        #200 check(count == expected + 1,
                   $sformatf("good pulse after hit_l %.1f ns from the end of the blank: count %0d",
                             offset, count));
    endtask

    // hit_l rising in the same time step as the edge that ends the blank
    // Either count is accepted. The started flop samples the window flag as
    // silicon samples an asynchronous edge against clk, and since the blank
    // outlasts the latest crossing of a pulse from before arming, this pulse
    // came after arming and missing it only loses one photon. It must count
    // at most once and leave the next pulse to count normally.
    task automatic blank_edge_case(input int variant);
        string names [3] = '{"blocking", "delta", "nonblocking"};
        int changes;

        power_down_and_clear();
        pd = 0;
        changes = count_changes;
        fork
            begin
                start_clock_low();
                run_clock(WAKE_CYCLES);
            end
            begin
                #(OPEN_TIME);
                case (variant)
                    0: hit_l = 1;
                    1: #0 hit_l = 1;
                    default: hit_l <= 1;
                endcase
                #300 hit_l = 0;
            end
        join
        #500;
        changes = count_changes - changes;
        check(!$isunknown(count) && (count == 0 || count == 1) && changes == count,
              $sformatf("hit_l on the edge that ends the blank (%s): count %0d after %0d changes",
                        names[variant], count, changes));
        $display("hit_l on the edge that ends the blank (%s): count %0d", names[variant], count);
        changes = count_changes;
        #1000 pulse(300);
        #200 check(count_changes - changes == 1,
                   $sformatf("good pulse after hit_l on the blank edge (%s): %0d changes",
                             names[variant], count_changes - changes));
    endtask

    // a pulse that rises during the blank and falls after it
    task automatic straddle_blank_case(input realtime rise, input realtime fall);
        power_down_and_clear();
        pd = 0;
        fork
            begin
                start_clock_low();
                run_clock(WAKE_CYCLES);
            end
            begin
                #(ARM_TIME + rise) hit_l = 1;
                #(fall - rise) hit_l = 0;
            end
        join
        #500 check(count == 0, $sformatf("pulse from %.0f to %.0f ns after arming: count %0d",
                                         rise, fall, count));
        #1000 pulse(300);
        #200 check(count == 1, $sformatf("good pulse after one across the blank: count %0d",
                                         count));
    endtask

    // clk stopped before the blank ends, then one more edge
    task automatic stopped_clock_case;
        power_down_and_clear();
        pd = 0;
        start_clock_low();
        run_clock(135);
        #5000 pulse(300);
        #200 check(armed && count == 0,
                   $sformatf("clk stopped one edge before the blank ends: count %0d", count));
        run_clock(1);
        #500 pulse(300);
        #200 check(count == 1, $sformatf("after the last edge of the blank: count %0d", count));
    endtask

    // hit_h edges before the window opens, then a good pulse after it
    task automatic veto_case(input realtime rise, input realtime fall, input string what);
        power_down_and_clear();
        pd = 0;
        fork
            begin
                start_clock_low();
                run_clock(WAKE_CYCLES);
            end
            begin
                #(ARM_TIME + rise) hit_h = 1;
                #(fall - rise) hit_h = 0;
            end
        join
        #500 pulse(300);
        #200 check(count == 1, $sformatf("%s: count %0d, expected 1", what, count));
    endtask

    // a whole pulse above the window inside the blank
    task automatic blank_above_case;
        power_down_and_clear();
        pd = 0;
        fork
            begin
                start_clock_low();
                run_clock(WAKE_CYCLES);
            end
            begin
                #(ARM_TIME + 200) hit_l = 1;
                #40 hit_h = 1;
                #340 hit_h = 0;
                #120 hit_l = 0;
            end
        join
        #500 check(count == 0, $sformatf("pulse above the window in the blank: count %0d", count));
        pulse(300);
        #200 check(count == 1, $sformatf("good pulse after the blank: count %0d", count));
    endtask

    // window logic once armed
    task automatic window_cases;
        power_down_and_clear();
        pd = 0;
        start_clock_low();
        run_clock(WAKE_CYCLES);

        #500 pulse(300);
        #200 check(count == 1, "in-window pulse");

        #1000;
        fork
            pulse(500);
            begin
                #40 hit_h = 1;
                #340 hit_h = 0;
            end
        join
        #200 check(count == 1, "pulse above the window");

        #1000 pulse(300);
        #200 check(count == 2, "in-window pulse after a vetoed one");

        repeat (10) begin
            #1000 pulse(250);
        end
        #200 check(count == 12, "ten further pulses");
    endtask

    // a vetoed pulse that starts before arming
    task automatic straddle_veto_case;
        power_down_and_clear();
        pd = 0;
        fork
            begin
                start_clock_low();
                run_clock(WAKE_CYCLES);
            end
            begin
                #(ARM_TIME - 100) hit_l = 1;
                #150 hit_h = 1;
                #200 hit_h = 0;
                #100 hit_l = 0;
            end
        join
        #200 check(count == 0, "pulse from before arming, vetoed after it");
        #1000 pulse(300);
        #200 check(count == 1, "good pulse after a straddling veto");
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        wake_timing();

        for (int width = 100; width <= 800; width += 100)
            for (int offset = -width - 45; offset <= 895; offset += 10)
                arming_case(width, offset);

        blank_end_case(-1);
        blank_end_case(1);
        for (int variant = 0; variant < 3; variant++)
            blank_edge_case(variant);
        straddle_blank_case(400, 1200);
        straddle_blank_case(799, 801);
        straddle_blank_case(1, 1500);
        stopped_clock_case();

        veto_case(-500, -480, "hit_h glitch 0.5 us before arming");
        veto_case(-5, -3, "hit_h glitch 5 ns before arming");
        veto_case(-15, 25, "hit_h high across arming");
        veto_case(400, 420, "hit_h glitch in the blank");
        veto_case(799, 801, "hit_h rising 1 ns before the blank ends");
        veto_case(-100, 900, "hit_h high through the blank");
        blank_above_case();
        window_cases();
        straddle_veto_case();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        if (failures == 0) begin
            $display("PASS tb_arming");
            $finish;
        end else begin
            $display("FAIL tb_arming %0d of %0d checks", failures, checks);
            $fatal(0);
        end
    end

endmodule
