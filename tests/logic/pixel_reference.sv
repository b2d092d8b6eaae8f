`timescale 1ns/1ps

module pixel_reference (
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

    localparam int FE_RESET_EDGE  = 30;
    localparam int PRESET_EDGE    = 45;
    localparam int CSA_RESET_EDGE = 60;
    localparam int ARM_EDGE       = 128;
    localparam int OPEN_EDGE      = 136;

    // wake sequence
    int wake_edges = 0;
    bit counting;

    always @(posedge clk or posedge pd or negedge rst_n)
        if (pd || !rst_n)                wake_edges = 0;
        else if (wake_edges < OPEN_EDGE) wake_edges++;

    assign fe_reset  = wake_edges < FE_RESET_EDGE;
    assign preset    = wake_edges < PRESET_EDGE;
    assign csa_reset = wake_edges < CSA_RESET_EDGE;
    assign armed     = wake_edges >= ARM_EDGE;
    assign counting  = wake_edges >= OPEN_EDGE;
    assign pd_analog = pd & ~armed;

    // pulse qualification
    bit started = 0, vetoed = 0;

    always @(posedge hit_l)
        if (counting) started = 1;

    always @(posedge hit_h)
        if (counting) vetoed = 1;

    // a full count wraps to zero, as a plain 12-bit counter does
    always @(negedge hit_l) begin
        if (counting && started && !vetoed) count = count + 1'b1;
        started = 0;
        vetoed = 0;
    end

    // flags held clear while counting is closed
    always @(negedge counting) begin
        started = 0;
        vetoed = 0;
    end

    // read-out
    // The shift enable is taken while clk is low, so pd and read are judged at
    // the rising edge. The bench never moves them on that edge.
    always @(posedge clk)
        if (rst_n && pd && read) count = {count[10:0], sin};

    always @(negedge rst_n) begin
        count = '0;
        started = 0;
        vetoed = 0;
    end

    assign sout = count[11];

endmodule
