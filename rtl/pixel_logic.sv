`timescale 1ns/1ns

module pixel_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic        read,
    input  logic        sin,
    input  logic        hit_l,
    input  logic        hit_h,
    output logic        pd_analog,
    output logic        fe_reset,
    output logic        csa_reset,
    output logic        preset,
    output logic        armed,
    output logic        sout,
    output logic [11:0] count
);

    localparam int FE_RESET_CYCLES  = 30;
    localparam int CSA_RESET_CYCLES = 60;
    localparam int PRESET_CYCLES    = 45;
    localparam int ARM_CYCLES       = 128;

    // Counting opens this many cycles after armed rises. A pulse whose charge
    // arrived before arming can cross the lower threshold up to about 0.6 us
    // later at the slow corner, so the flags stay clear until then.
    localparam int BLANK_CYCLES = 8;
    localparam int OPEN_CYCLES  = ARM_CYCLES + BLANK_CYCLES;

    // wake timer
    logic                           wake_clear;
    logic                           window_open;
    logic [$clog2(OPEN_CYCLES)-1:0] timer;

    assign wake_clear = pd | ~rst_n;

    always_ff @(posedge clk or posedge wake_clear)
        if (wake_clear) begin
            timer       <= '0;
            fe_reset    <= 1'b1;
            csa_reset   <= 1'b1;
            preset      <= 1'b1;
            armed       <= 1'b0;
            window_open <= 1'b0;
        end else if (!window_open) begin
            timer       <= timer + 1'b1;
            fe_reset    <= timer < FE_RESET_CYCLES - 1;
            csa_reset   <= timer < CSA_RESET_CYCLES - 1;
            preset      <= timer < PRESET_CYCLES - 1;
            armed       <= timer >= ARM_CYCLES - 1;
            window_open <= timer == OPEN_CYCLES - 1;
        end

    // pd_analog cannot rise before armed has fallen, so the disarm comes first
    assign pd_analog = pd & ~armed;

    // window flags
    // Each flag is the difference of two flops. The set flop moves on a rising
    // edge while the window is open, and the clear flop follows it on the
    // falling hit_l that samples the flag, so both flags clear on the same edge
    // as the count. All four are held clear while the window is closed, so a
    // veto from a lone hit_h cannot outlive a power-down. The hold is released
    // by the clk edge that ends the blank, which is timed against the hits in
    // the same way as window_open itself.
    logic window_closed;
    logic started_set, started_clear, started;
    logic veto_set, veto_clear, veto;
    logic qualified;

    assign window_closed = ~window_open;

    always_ff @(posedge hit_l or posedge window_closed)
        if (window_closed) started_set <= 1'b0;
        else               started_set <= ~started_clear;

    always_ff @(posedge hit_h or posedge window_closed)
        if (window_closed) veto_set <= 1'b0;
        else               veto_set <= ~veto_clear;

    always_ff @(negedge hit_l or posedge window_closed)
        if (window_closed) begin
            started_clear <= 1'b0;
            veto_clear    <= 1'b0;
        end else begin
            started_clear <= started_set;
            veto_clear    <= veto_set;
        end

    assign started   = started_set ^ started_clear;
    assign veto      = veto_set ^ veto_clear;
    assign qualified = started & ~veto & window_open;

    // count strobe
    // The request toggles on a counted fall of hit_l, and the acknowledge
    // follows it on the next rise of hit_l or when the window closes. Only one
    // of the two moves at a time, so the strobe between them has clean edges.
    logic count_request, count_acknowledge, acknowledge_clock, strobe;

    assign acknowledge_clock = hit_l | ~window_open;

    always_ff @(negedge hit_l or negedge rst_n)
        if (!rst_n) count_request <= 1'b0;
        else        count_request <= count_request ^ qualified;

    always_ff @(posedge acknowledge_clock or negedge rst_n)
        if (!rst_n) count_acknowledge <= 1'b0;
        else        count_acknowledge <= count_request;

    assign strobe = count_request ^ count_acknowledge;

    // read-out clock gate
    logic shift_enable, shift_clock;

    always_latch
        if (!clk) shift_enable <= pd & read;

    assign shift_clock = clk & shift_enable;

    // counter and shift register
    logic count_clock;

    assign count_clock = strobe | shift_clock;

    always_ff @(posedge count_clock or negedge rst_n)
        if (!rst_n)  count <= '0;
        else if (pd) count <= {count[10:0], sin};
        else         count <= count + 1'b1;

    assign sout = count[11];

endmodule
