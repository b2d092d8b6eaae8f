`timescale 1ns/1ps

module tb_arming;

    localparam realtime PERIOD = 100;
    localparam realtime ARM_TIME = 12800;

    logic        clk = 0, rst_n = 1, pd = 0, read = 0, sin = 0;
    logic        hit_l = 0, hit_h = 0;
    logic        pd_analog, fe_reset, blr_fast, blr_up, armed, sout;
    logic [11:0] count;

    pixel_logic dut (
        .clk, .rst_n, .pd, .read, .sin, .hit_l, .hit_h,
        .pd_analog, .fe_reset, .blr_fast, .blr_up, .armed, .sout, .count
    );

    int checks = 0, failures = 0;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            if (failures <= 20) $display("%0t: %s", $realtime, what);
        end
    endtask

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
        check(fe_reset && blr_fast && !blr_up && !armed && pd_analog,
              "outputs in power-down");
        pd = 0;
        released = $realtime;
        fork
            begin
                #(PERIOD / 2);
                run_clock(340);
            end
            begin
                #1 check(!pd_analog && fe_reset && blr_fast && !blr_up && !armed,
                         "outputs after release");
                wait_until(released + 2999);
                check(fe_reset, "fe_reset before 3.0 us");
                wait_until(released + 3001);
                check(!fe_reset && blr_fast, "fe_reset after 3.0 us");
                wait_until(released + 5999);
                check(blr_fast && !blr_up, "blr_fast before 6.0 us");
                wait_until(released + 6001);
                check(!blr_fast && blr_up, "blr_up after 6.0 us");
                wait_until(released + 12799);
                check(blr_up && !armed, "blr_up before 12.8 us");
                wait_until(released + 12801);
                check(!blr_up && armed && !fe_reset && !blr_fast, "armed after 12.8 us");
                wait_until(released + 33000);
                check(armed && !blr_up && !fe_reset && !blr_fast && !pd_analog,
                      "timer holds once armed");
            end
        join
        pd = 1;
        #1 check(!armed && pd_analog && fe_reset && blr_fast && !blr_up,
                 "pd disarms and restores power-down outputs");
    endtask

    // a hit_l pulse placed against the arming edge, then a good pulse
    task automatic arming_case(input int width, input int offset);
        int expected;

        power_down_and_clear();
        pd = 0;
        fork
            begin
                start_clock_low();
                run_clock(135);
            end
            begin
                #(ARM_TIME + offset);
                pulse(width);
            end
        join
        #500;
        expected = offset > 0;
        check(count == expected,
              $sformatf("width %0d ns at %0d ns from arming: count %0d, expected %0d",
                        width, offset, count, expected));
        #1000 pulse(300);
        #200 check(count == expected + 1,
                   $sformatf("good pulse after width %0d ns at %0d ns: count %0d",
                             width, offset, count));
    endtask

    // hit_h edges before arming, then a good pulse after it
    task automatic veto_case(input realtime rise, input realtime fall, input string what);
        power_down_and_clear();
        pd = 0;
        fork
            begin
                start_clock_low();
                run_clock(135);
            end
            begin
                #(ARM_TIME + rise) hit_h = 1;
                #(fall - rise) hit_h = 0;
            end
        join
        #500 pulse(300);
        #200 check(count == 1, $sformatf("%s: count %0d, expected 1", what, count));
    endtask

    // window logic once armed
    task automatic window_cases;
        power_down_and_clear();
        pd = 0;
        start_clock_low();
        run_clock(135);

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
                run_clock(135);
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
            for (int offset = -width - 45; offset <= 95; offset += 10)
                arming_case(width, offset);

        veto_case(-500, -480, "hit_h glitch 0.5 us before arming");
        veto_case(-5, -3, "hit_h glitch 5 ns before arming");
        veto_case(-15, 25, "hit_h high across arming");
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
