`timescale 1ns/1ps

module tb_reset;

    localparam realtime PERIOD = 100;
    localparam int WAKE_CYCLES = 140;

    // inputs start unknown, as at power-up
    logic        clk, rst_n, pd, read, sin, hit_l, hit_h;
    logic        pd_analog, fe_reset, csa_reset, preset, armed, sout;
    logic [11:0] count;

    pixel_logic dut (
        .clk, .rst_n, .pd, .read, .sin, .hit_l, .hit_h,
        .pd_analog, .fe_reset, .csa_reset, .preset, .armed, .sout, .count
    );

    int checks = 0, failures = 0, unknowns = 0;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            if (failures <= 20) $display("%0t: %s", $realtime, what);
        end
    endtask

    task automatic check_known(input string what);
        logic [17:0] outputs;
        int unknown_bits;

        outputs = {count, armed, sout, csa_reset, preset, fe_reset, pd_analog};
        unknown_bits = 0;
        foreach (outputs[i])
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_bits++;
        unknowns += unknown_bits;
        check(unknown_bits == 0, $sformatf("%s: %0d output bits unknown (%b)",
                                           what, unknown_bits, outputs));
    endtask

    task automatic run_clock(input int cycles);
        repeat (cycles) begin
            #(PERIOD / 2) clk = 1;
            #(PERIOD / 2) clk = 0;
        end
    endtask

    task automatic pulse;
        hit_l = 1;
        #300 hit_l = 0;
        #300;
    endtask

    task automatic check_cleared(input string what);
        check_known(what);
        check(count == 0 && !sout && !armed && fe_reset && csa_reset && preset,
              $sformatf("%s: count %h armed %b fe_reset %b csa_reset %b preset %b",
                        what, count, armed, fe_reset, csa_reset, preset));
        check(pd_analog == pd, $sformatf("%s: pd_analog %b with pd %b", what, pd_analog, pd));
    endtask

    initial begin
        realtime released;

        $timeformat(-9, 1, " ns", 0);

        // power-up in power-down with reset held
        #5 rst_n = 0;
        pd = 1;
        clk = 0;
        read = 0;
        sin = 0;
        hit_l = 0;
        hit_h = 0;
        #20 check_cleared("reset at power-up");
        #20 rst_n = 1;
        #20 check_cleared("after power-up reset");

        // reset at power-up with pd low
        pd = 0;
        #20 rst_n = 0;
        #20 check_cleared("reset with pd low");
        rst_n = 1;

        // count, then reset in the middle of a pulse
        #(PERIOD / 2) run_clock(WAKE_CYCLES);
        repeat (5) pulse();
        check(count == 5 && armed, $sformatf("five pulses: count %0d", count));
        hit_l = 1;
        #100 rst_n = 0;
        #20 check_cleared("reset during a pulse");
        #20 rst_n = 1;
        released = $realtime;

        // the pulse outlasts the new wake and must not count
        #(PERIOD / 2);
        fork
            run_clock(WAKE_CYCLES);
            begin
                #(released + 12800 - 1 - $realtime) check(!armed, "timer restarted from zero: not yet armed");
                #2 check(armed, "timer restarted from zero: armed at 12.8 us");
                #500 hit_l = 0;
            end
        join
        #300 check(count == 0, $sformatf("pulse across reset: count %0d", count));
        pulse();
        check(count == 1, $sformatf("good pulse after reset: count %0d", count));

        // reset in the middle of a read
        repeat (6) pulse();
        pd = 1;
        read = 1;
        #(PERIOD / 2) run_clock(5);
        check(count == 7 << 5, $sformatf("five shifts: count %h", count));
        #30 rst_n = 0;
        #20 check_cleared("reset during a read");
        rst_n = 1;
        run_clock(3);
        check(count == 0 && !sout, $sformatf("shifting zeros after reset: count %h", count));
        read = 0;

        // reset in the middle of the wake
        pd = 0;
        #(PERIOD / 2) run_clock(70);
        check(!fe_reset && !csa_reset && !preset && !armed, "wake half done");
        rst_n = 0;
        #20 check_cleared("reset during the wake");
        rst_n = 1;
        run_clock(127);
        check(!armed && !preset, "127 cycles after a reset in the wake");
        run_clock(1);
        check(armed, "128 cycles after a reset in the wake");
        run_clock(7);
        pulse();
        check(count == 0, $sformatf("pulse before the blank ends: count %0d", count));
        run_clock(1);
        pulse();
        check(count == 1, $sformatf("pulse after a reset in the wake: count %0d", count));
        check_known("end of test");

        $display("checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $display("failures = %0d", failures);
        if (failures == 0) begin
            $display("PASS tb_reset");
            $finish;
        end else begin
            $display("FAIL tb_reset %0d of %0d checks", failures, checks);
            $fatal(0);
        end
    end

endmodule
