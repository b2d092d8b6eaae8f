`timescale 1ns/1ps

module tb_readout;

    localparam realtime PERIOD = 100;
    localparam int WAKE_CYCLES = 140;

    logic        clk = 0, rst_n = 1, pd = 0, read = 0, chain_in = 0;
    logic        hit_near = 0, hit_far = 0;
    logic        link, sout;
    logic [11:0] count_near, count_far;
    logic        armed_near, armed_far;

    // the controller reads near, whose sin is the sout of far
    pixel_logic near (
        .clk, .rst_n, .pd, .read, .sin(link), .hit_l(hit_near), .hit_h(1'b0),
        .pd_analog(), .fe_reset(), .csa_reset(), .preset(), .armed(armed_near),
        .sout, .count(count_near)
    );

    pixel_logic far (
        .clk, .rst_n, .pd, .read, .sin(chain_in), .hit_l(hit_far), .hit_h(1'b0),
        .pd_analog(), .fe_reset(), .csa_reset(), .preset(), .armed(armed_far),
        .sout(link), .count(count_far)
    );

    int checks = 0, failures = 0;

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            if (failures <= 20) $display("%0t: %s", $realtime, what);
        end
    endtask

    // free-running read clock while clock_on is set
    bit clock_on = 0;

    always begin
        wait (clock_on);
        #(PERIOD / 2) clk = 1;
        #(PERIOD / 2) clk = 0;
    end

    // the reader takes sout 1 ns before each rising edge
    logic sampled;

    always @(negedge clk) begin
        #(PERIOD / 2 - 1);
        sampled = sout;
    end

    task automatic run_clock(input int cycles);
        clock_on = 1;
        repeat (cycles) @(posedge clk);
        @(negedge clk);
        clock_on = 0;
    endtask

    task automatic wake;
        pd = 0;
        run_clock(WAKE_CYCLES);
        #200;
    endtask

    task automatic load(input int near_value, input int far_value);
        pd = 1;
        read = 0;
        #200 rst_n = 0;
        #20 rst_n = 1;
        #200 wake();
        for (int i = 0; i < near_value || i < far_value; i++) begin
            hit_near = i < near_value;
            hit_far = i < far_value;
            #40 hit_near = 0;
            hit_far = 0;
            #40;
        end
        #200 check(count_near == near_value && count_far == far_value,
                   $sformatf("loaded %h and %h, counters hold %h and %h",
                             near_value, far_value, count_near, count_far));
    endtask

    // move to the next rising edge plus 1 ns, or into the low phase
    task automatic clock_phase(input bit after_rise);
        if (after_rise) begin
            @(posedge clk);
            #1;
        end else begin
            @(negedge clk);
            #20;
        end
    endtask

    // A variant sets which of pd and read rises last, and the clock phase
    // at which the shift is enabled and disabled.
    task automatic read_chain(input int bits, input int variant, input logic [23:0] pattern,
                              output logic [23:0] data);
        bit read_last, enable_after_rise, disable_after_rise;

        read_last = variant[0];
        enable_after_rise = variant[1];
        disable_after_rise = variant[2];
        data = '0;

        chain_in = pattern[bits - 1];
        clock_on = 1;
        clock_phase(!enable_after_rise);
        if (read_last) pd = 1;
        else           read = 1;
        repeat (2) @(posedge clk);
        clock_phase(enable_after_rise);
        if (read_last) read = 1;
        else           pd = 1;

        for (int i = 0; i < bits; i++) begin
            @(posedge clk);
            data = {data[22:0], sampled};
            if (i + 1 < bits) chain_in <= #10 pattern[bits - 2 - i];
        end

        if (disable_after_rise) begin
            #1;
        end else begin
            @(negedge clk);
            #20;
        end
        if (read_last) read = 0;
        else           pd = 0;
        repeat (3) @(posedge clk);
        clock_phase(!disable_after_rise);
        if (read_last) pd = 0;
        else           read = 0;
        pd = 1;
        repeat (3) @(posedge clk);
        @(negedge clk);
        clock_on = 0;
        chain_in = 0;
    endtask

    // model of the two counters as one 24-bit shift register
    task automatic expect_read(input int near_value, input int far_value, input int bits,
                               input int variant, input logic [23:0] pattern);
        logic [23:0] chain, data, expected_data;

        load(near_value, far_value);
        #500 read_chain(bits, variant, pattern, data);

        chain = {near_value[11:0], far_value[11:0]};
        expected_data = '0;
        for (int i = 0; i < bits; i++) begin
            expected_data = {expected_data[22:0], chain[23]};
            chain = {chain[22:0], pattern[bits - 1 - i]};
        end

        check(data == expected_data,
              $sformatf("%0d-bit read of %h, %h (variant %0d): read %h, expected %h",
                        bits, near_value, far_value, variant, data, expected_data));
        check({count_near, count_far} == chain,
              $sformatf("%0d-bit read of %h, %h (variant %0d): counters %h %h, expected %h",
                        bits, near_value, far_value, variant, count_near, count_far, chain));
    endtask

    // the count is kept through a power-down and a second wake
    task automatic survive_case;
        logic [23:0] data;

        load('h801, 'h123);
        pd = 1;
        #50000 wake();
        #500 read_chain(24, 0, '0, data);
        check(data == 24'h801123, $sformatf("read after a second wake: %h", data));
    endtask

    int values [4] = '{'h801, 'hFFF, 'h000, 'h555};

    initial begin
        $timeformat(-9, 1, " ns", 0);

        foreach (values[i])
            for (int variant = 0; variant < 8; variant++)
                expect_read(values[i], values[(i + 1) % 4] ^ 'h0F0, 12, variant, '0);

        foreach (values[i])
            for (int variant = 0; variant < 8; variant += 3)
                expect_read(values[i], values[(i + 3) % 4], 24, variant, '0);

        expect_read('h5A3, 'h0C7, 24, 5, 24'h9E3_71B);
        survive_case();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        if (failures == 0) begin
            $display("PASS tb_readout");
            $finish;
        end else begin
            $display("FAIL tb_readout %0d of %0d checks", failures, checks);
            $fatal(0);
        end
    end

endmodule
