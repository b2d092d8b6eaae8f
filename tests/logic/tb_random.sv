`timescale 1ns/1ps

module tb_random;

    localparam realtime PERIOD = 100;
    localparam realtime ARM_TIME = 12800;
    localparam realtime OPEN_TIME = 13600;
    localparam int SEQUENCES = 1000;
    localparam int SEED = 7311;
    localparam int REPORTED = 20;
    localparam int LONGEST_READ = 64;

    logic        clk = 0, rst_n = 1, pd = 0, read = 0, sin = 0;
    logic        shaped_l = 0, shaped_h = 0;
    logic        hit_l, hit_h;
    logic        pd_analog, fe_reset, csa_reset, preset, armed, sout;
    logic [11:0] count;
    logic        reference_pd_analog, reference_fe_reset, reference_csa_reset;
    logic        reference_preset, reference_armed, reference_sout;
    logic [11:0] reference_count;

    pixel_logic dut (
        .clk, .rst_n, .pd, .read, .sin, .hit_l, .hit_h,
        .pd_analog, .fe_reset, .csa_reset, .preset, .armed, .sout, .count
    );

    pixel_reference reference (
        .clk, .rst_n, .pd, .read, .sin, .hit_l, .hit_h,
        .pd_analog(reference_pd_analog), .fe_reset(reference_fe_reset),
        .csa_reset(reference_csa_reset), .preset(reference_preset),
        .armed(reference_armed), .sout(reference_sout), .count(reference_count)
    );

    // comparators held low by pd_analog after their own delay
    bit      clamp_used = 0;
    realtime comparator_delay = 1;
    logic    clamped = 1;

    always @(pd_analog) clamped <= #(comparator_delay) pd_analog;

    assign hit_l = shaped_l & ~(clamp_used & clamped);
    assign hit_h = shaped_h & ~(clamp_used & clamped);

    // random numbers
    int seed = SEED;

    function automatic int uniform(input int low, input int high);
        return low + int'($unsigned($random(seed)) % (high - low + 1));
    endfunction

    function automatic bit chance(input int percent);
        return uniform(0, 99) < percent;
    endfunction

    // checks
    int    checks = 0, failures = 0, sequence_index = 0;
    string reports [$];

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            if (reports.size() < REPORTED)
                reports.push_back($sformatf("%0t sequence %0d: %s", $realtime, sequence_index, what));
        end
    endtask

    // clk ticks every half period, and stops only in its low phase
    bit clock_on = 1;

    always begin
        #(PERIOD / 2);
        if (clk)           clk = 0;
        else if (clock_on) clk = 1;
    end

    // output comparison
    // Every output is compared 0.1 ns after each change of an input or an
    // output, which is clear of the next bench edge. After a count mismatch
    // the reference takes the counter's value, so one slip is reported once.
    wire [17:0] outputs = {count, armed, sout, csa_reset, preset, fe_reset, pd_analog};
    wire [17:0] expected = {reference_count, reference_armed, reference_sout, reference_csa_reset,
                            reference_preset, reference_fe_reset, reference_pd_analog};
    bit   comparing = 0;
    event compare_request;

    always @(posedge clk or rst_n or pd or read or sin or hit_l or hit_h or outputs or expected)
        if (comparing) -> compare_request;

    always begin
        @(compare_request);
        #0.1 compare_outputs();
    end

    task automatic compare_outputs;
        string names [6] = '{"pd_analog", "fe_reset", "preset", "csa_reset", "sout", "armed"};
        string differences;

        differences = "";
        for (int i = 0; i < 6; i++)
            if (outputs[i] !== expected[i])
                differences = {differences, $sformatf(" %s %b (expected %b)",
                                                      names[i], outputs[i], expected[i])};
        if (count !== reference_count)
            differences = {differences, $sformatf(" count %h (expected %h)",
                                                  count, reference_count)};
        check(differences == "", {"outputs with pd ", $sformatf("%b", pd),
                                  " read ", $sformatf("%b", read), ":", differences});
        if (count !== reference_count) reference.count = count;
    endtask

    // read-out
    // The reader takes sout 1 ns before each tick at which clk may rise. The
    // expected word is the reference's count at the first shift, followed by
    // the bits shifted in.
    logic                    sampled;
    logic [11:0]             count_before, read_count;
    logic [LONGEST_READ-1:0] read_data, shifted_in;
    int                      read_bits = 0;

    initial begin
        #(PERIOD / 2 - 1);
        forever begin
            sampled = sout;
            count_before = reference_count;
            #(PERIOD / 2);
        end
    end

    always @(posedge clk)
        if (rst_n && pd && read) begin
            if (read_bits == 0) read_count = count_before;
            read_data = {read_data, sampled};
            shifted_in = {shifted_in, sin};
            read_bits++;
        end

    always @(negedge pd or negedge read)
        if (read_bits > 0) finish_read();

    task automatic finish_read;
        logic [LONGEST_READ-1:0] wanted, mask;

        wanted = '0;
        for (int i = 0; i < read_bits; i++)
            wanted[read_bits - 1 - i] = i < 12 ? read_count[11 - i]
                                               : shifted_in[read_bits - 1 - (i - 12)];
        mask = ~('1 << read_bits);
        check((read_data & mask) === wanted,
              $sformatf("%0d-bit read of %h: read %h, expected %h",
                        read_bits, read_count, read_data & mask, wanted));
        read_bits = 0;
    endtask

    // serial input changes after every rising edge of a read
    // A run of ones fills the counter, so the next count wraps it.
    int sin_fill = 0;

    always @(posedge clk)
        if (pd) sin <= #(10.25) sin_fill < 2 ? uniform(0, 1) : sin_fill == 2;

    // pulse plan
    // clk edges sit on whole nanoseconds, the bench's own edges 0.25 ns past
    // one and hit_l edges 0.5 ns past. A hit_h edge sits 0.625 ns past unless
    // it meets a hit_l edge on purpose, so a rising hit_h never meets a falling
    // hit_l, whose order would be a race.
    realtime event_time [$];
    bit      event_upper [$], event_value [$];
    realtime pulse_rise [$], pulse_fall [$];

    function automatic realtime upper_edge(input realtime moment);
        return $floor(moment) + 0.625;
    endfunction

    // events are kept in time order, and in planned order at the same time
    task automatic add_event(input realtime moment, input bit upper, input bit value);
        int place;

        place = event_time.size();
        while (place > 0 && event_time[place - 1] > moment) place--;
        event_time.insert(place, moment);
        event_upper.insert(place, upper);
        event_value.insert(place, value);
    endtask

    task automatic add_upper(input realtime rise, input realtime fall);
        add_event(rise, 1, 1);
        add_event(fall, 1, 0);
    endtask

    task automatic plan_pulses(input realtime wake_start);
        realtime rise, fall, upper_rise, upper_fall;
        int      pulses, width, shape;

        event_time.delete();
        event_upper.delete();
        event_value.delete();
        pulse_rise.delete();
        pulse_fall.delete();

        case (uniform(0, 9))
            0, 1, 2: rise = ARM_TIME + uniform(-2500, 1500);
            3, 4:    rise = OPEN_TIME + uniform(-800, 800);
            5, 6:    rise = uniform(-1000, 13000);
            default: rise = OPEN_TIME + uniform(200, 3000);
        endcase
        rise = rise + wake_start + 0.25;
        pulses = uniform(0, 12);

        for (int i = 0; i < pulses; i++) begin
            width = chance(15) ? uniform(1, 60) : uniform(100, 2000);
            fall = rise + width;
            shape = uniform(0, 9);

            // shapes 0 to 3 are in the window, 4 to 7 above it, 8 below it (no
            // comparator edge), and 9 is a lone hit_h pulse
            case (shape)
                0, 1, 2, 3: begin
                    add_event(rise, 0, 1);
                    add_event(fall, 0, 0);
                end
                4, 5, 6, 7: begin
                    add_event(rise, 0, 1);
                    add_event(fall, 0, 0);

                    // hit_h rises with hit_l, after it, or in one case of ten before it
                    if (shape == 7)      upper_rise = rise;
                    else if (chance(10)) upper_rise = upper_edge(rise - uniform(1, 20));
                    else                 upper_rise = upper_edge(rise + uniform(0, 45));

                    // hit_h falls before hit_l, with it, or after it
                    case (shape)
                        4:       upper_fall = upper_edge(fall - uniform(1, 45));
                        5:       upper_fall = fall;
                        6:       upper_fall = upper_edge(fall + uniform(0, 40));
                        default: upper_fall = chance(50) ? fall : upper_edge(fall - uniform(1, 45));
                    endcase
                    if (upper_fall <= upper_rise) upper_fall = upper_edge(upper_rise + uniform(1, 10));
                    add_upper(upper_rise, upper_fall);

                    // the upper comparator chatters as it falls
                    if (chance(25)) begin
                        upper_rise = upper_edge(upper_fall + uniform(1, 30));
                        add_upper(upper_rise, upper_rise + uniform(1, 20));
                    end
                end
                9: begin
                    upper_rise = upper_edge(rise);
                    add_upper(upper_rise, upper_rise + uniform(1, 300));
                end
            endcase
            if (shape < 8) begin
                pulse_rise.push_back(rise);
                pulse_fall.push_back(fall);
            end

            // a short gap is the lower comparator chattering near its threshold
            case (uniform(0, 9))
                0:       rise = fall + uniform(2, 30);
                1:       rise = fall + uniform(3000, 10000);
                default: rise = fall + uniform(100, 3000);
            endcase
        end
    endtask

    task automatic play_pulses;
        foreach (event_time[i]) begin
            #(event_time[i] - $realtime);
            if (event_upper[i]) shaped_h = event_value[i];
            else                shaped_l = event_value[i];
        end
    endtask

    function automatic realtime last_edge(input realtime fallback);
        return event_time.size() > 0 ? event_time[$] : fallback;
    endfunction

    // control
    task automatic wait_until(input realtime moment);
        if (moment > $realtime) #(moment - $realtime);
    endtask

    // a random point of the next clock period, on the 0.25 ns grid
    task automatic next_period_at(input int nanoseconds);
        @(posedge clk);
        #(nanoseconds + 0.25);
    endtask

    // one read
    // read rises in either clk phase, unless it rose before pd, and falls
    // after a random number of shifts, sometimes only after pd has fallen
    task automatic read_word;
        int bits, enable_at;

        #(uniform(10, 500));
        clock_on = 1;
        bits = chance(50) ? 12 : uniform(0, 30);
        if (!read) begin
            enable_at = uniform(1, 96);
            next_period_at(enable_at);
            read = 1;
            if (bits == 0) begin
                #(uniform(1, 97 - enable_at));
                read = 0;
            end
        end
        if (read) begin
            if (bits > 0) begin
                repeat (bits) @(posedge clk);
                #0.25;
            end
            #(uniform(1, 98));
            if (chance(75)) begin
                read = 0;
            end else begin
                pd = 0;
                #(uniform(1, 5) * PERIOD);
                read = 0;
                #(uniform(1, 500));
                pd = 1;
            end
        end
    endtask

    task automatic control(input realtime wake_start);
        realtime pd_moment, moment;
        int      pick;

        wait_until(wake_start);
        pd = 0;

        // a power-down in the wake or while counting, sometimes with a read
        if (chance(15)) begin
            #(uniform(200, 16000));
            pd = 1;
            if (chance(50)) read_word();
            else            #(uniform(100, 2000));
            #(uniform(1, 300));
            pd = 0;
        end

        // clk stopped inside the wake, so counting opens late
        if (chance(10)) begin
            #(uniform(500, 12000));
            clock_on = 0;
            #(uniform(500, 5000));
            clock_on = 1;
        end

        // the power-down: inside a pulse, in the wake, or after the train
        pick = uniform(0, 9);
        if (pick < 4 && pulse_rise.size() > 0) begin
            pick = uniform(0, pulse_rise.size() - 1);
            pd_moment = pulse_rise[pick] - 0.25
                        + uniform(1, $rtoi(pulse_fall[pick] - pulse_rise[pick]));
        end else if (pick < 5) begin
            pd_moment = wake_start + uniform(1000, 13500);
        end else begin
            pd_moment = last_edge(wake_start + OPEN_TIME) + uniform(100, 5000);
            pd_moment = $rtoi(pd_moment) + 0.25;
        end

        // reset in the wake, while counting, or inside a pulse
        if (chance(10)) begin
            if (chance(50) && pulse_rise.size() > 0) begin
                pick = uniform(0, pulse_rise.size() - 1);
                moment = pulse_rise[pick] - 0.25
                         + uniform(1, $rtoi(pulse_fall[pick] - pulse_rise[pick]));
            end else begin
                moment = wake_start + uniform(0, OPEN_TIME + 4000);
            end
            if (moment > $realtime && moment + 300 < pd_moment) begin
                wait_until(moment);
                rst_n = 0;
                #(uniform(10, 200));
                rst_n = 1;
            end
        end

        // no clk while counting
        if (chance(25)) begin
            moment = wake_start + OPEN_TIME + uniform(100, 2000);
            if (moment < pd_moment) begin
                wait_until(moment);
                clock_on = 0;
            end
        end

        // read raised before pd, so pd rises last
        if (chance(25)) begin
            wait_until(pd_moment - uniform(50, 3000));
            read = 1;
        end

        wait_until(pd_moment);
        pd = 1;

        read_word();
        if (chance(25)) read_word();
    endtask

    task automatic run_sequence;
        realtime wake_start;

        sin_fill = uniform(0, 3);
        clamp_used = chance(50);
        case (uniform(0, 2))
            0: comparator_delay = 1;
            1: comparator_delay = 3;
            2: comparator_delay = 10;
        endcase

        if (chance(6)) begin
            #100 rst_n = 0;
            #(uniform(10, 200)) rst_n = 1;
        end

        wake_start = $realtime + uniform(1100, 1199);
        plan_pulses(wake_start);
        fork
            play_pulses();
            control(wake_start);
        join

        // back onto the 0.25 ns grid
        #($rtoi($realtime) + 1.25 - $realtime);
        pd = 1;
        read = 0;
        clock_on = 1;
    endtask

    initial begin
        $timeformat(-9, 2, " ns", 0);

        #0.25 pd = 1;
        rst_n = 0;
        #20 rst_n = 1;
        comparing = 1;

        for (sequence_index = 0; sequence_index < SEQUENCES; sequence_index++)
            run_sequence();

        #1000;
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        if (failures == 0) begin
            $display("PASS tb_random");
        end else begin
            foreach (reports[i]) $display("FAIL tb_random %s", reports[i]);
            if (failures > reports.size())
                $display("FAIL tb_random %0d further failures not listed", failures - reports.size());
        end
        $finish(0);
    end

endmodule
