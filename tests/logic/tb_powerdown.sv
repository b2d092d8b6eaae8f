`timescale 1ns/1ps

module tb_powerdown;

    localparam realtime PERIOD = 100;
    localparam int WAKE_CYCLES = 140;

    // 4,400 e pulse: hit_l rise, hit_h rise, hit_h fall, hit_l fall
    realtime edges [4] = '{0, 45, 380, 520};
    string   edge_names [4] = '{"hit_l rise", "hit_h rise", "hit_h fall", "hit_l fall"};

    logic        clk = 0, rst_n = 1, pd = 0, read = 0, sin = 0;
    logic        hit_l_shaped = 0, hit_h_shaped = 0;
    logic        hit_l, hit_h;
    logic        pd_analog, fe_reset, csa_reset, preset, armed, sout;
    logic [11:0] count;

    // comparators held low by pd_analog after their own delay
    realtime comparator_delay = 0;
    logic    forced_low = 0;

    always @(pd_analog)
        if (comparator_delay > 0) forced_low <= #(comparator_delay) pd_analog;
        else                      forced_low = pd_analog;

    assign hit_l = hit_l_shaped & ~forced_low;
    assign hit_h = hit_h_shaped & ~forced_low;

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

    task automatic run_clock(input int cycles);
        repeat (cycles) begin
            #(PERIOD / 2) clk = 1;
            #(PERIOD / 2) clk = 0;
        end
    endtask

    // wake, arm, end the blank and count one in-window pulse
    task automatic arm_with_one_count;
        pd = 1;
        hit_l_shaped = 0;
        hit_h_shaped = 0;
        #200 rst_n = 0;
        #20 rst_n = 1;
        #200 pd = 0;
        #(PERIOD / 2);
        run_clock(WAKE_CYCLES);
        #500 hit_l_shaped = 1;
        #300 hit_l_shaped = 0;
        #200 check(count == 1 && armed, $sformatf("in-window pulse before pd: count %0d", count));
        #1000;
    endtask

    task automatic above_window_pulse;
        fork
            begin
                hit_l_shaped = 1;
                #(edges[3]) hit_l_shaped = 0;
            end
            begin
                #(edges[1]) hit_h_shaped = 1;
                #(edges[2] - edges[1]) hit_h_shaped = 0;
            end
        join
    endtask

    // pd rises at offset from one edge of a 4,400 e pulse
    task automatic pd_case(input int edge_index, input realtime offset);
        arm_with_one_count();
        fork
            begin
                #2 above_window_pulse();
            end
            begin
                #(2 + edges[edge_index] + offset) pd = 1;
            end
        join
        #1000;
        check(count == 1 && !armed && pd_analog,
              $sformatf("pd %.1f ns from %s (comparator delay %.1f ns): count %0d",
                        offset, edge_names[edge_index], comparator_delay, count));
    endtask

    // pd rises after an in-window pulse has ended
    task automatic late_pd_case(input realtime after_fall);
        arm_with_one_count();
        hit_l_shaped = 1;
        #300 hit_l_shaped = 0;
        #(after_fall) pd = 1;
        #1000 check(count == 2, $sformatf("pd %.1f ns after an in-window pulse: count %0d",
                                          after_fall, count));
    endtask

    // pd rises at the fall of an in-window pulse, so either count is right
    task automatic close_pd_case(input realtime offset);
        arm_with_one_count();
        fork
            begin
                hit_l_shaped = 1;
                #300 hit_l_shaped = 0;
            end
            begin
                #(300 + offset) pd = 1;
            end
        join
        #1000 check(count == 1 || count == 2,
                    $sformatf("pd %.1f ns from an in-window fall: count %0d", offset, count));
    endtask

    // pd rises between the two threshold crossings
    task automatic split_pulse_case;
        arm_with_one_count();
        fork
            above_window_pulse();
            #(edges[1] / 2) pd = 1;
        join
        #1000 check(count == 1, $sformatf("pd between crossings: count %0d", count));
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        foreach (edges[edge_index])
            for (int step = -20; step <= 20; step++)
                pd_case(edge_index, step * 0.1);

        comparator_delay = 3;
        foreach (edges[edge_index])
            for (int step = -20; step <= 20; step++)
                pd_case(edge_index, step * 0.1);

        split_pulse_case();
        comparator_delay = 0;
        split_pulse_case();

        late_pd_case(2);
        late_pd_case(100);
        for (int step = -20; step <= 20; step++)
            close_pd_case(step * 0.1);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        if (failures == 0) begin
            $display("PASS tb_powerdown");
            $finish;
        end else begin
            $display("FAIL tb_powerdown %0d of %0d checks", failures, checks);
            $fatal(0);
        end
    end

endmodule
