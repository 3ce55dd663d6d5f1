// Test-control register of the Nouba test-access buffer.

`timescale 1ns / 1ps

module nouba_ctrl (
    input  logic       tck,
    input  logic       tdi,
    input  logic       update,
    input  logic       rst_n,
    output logic       tdo,
    output logic [7:0] sel,
    output logic       observe,
    output logic       observe_low,
    output logic       output_switch,
    output logic       force_path,
    output logic       bus_pulldown
);

    // LINE ORDER {bus_pulldown, force_path, output_switch, observe_low, observe, sel[7:0]}
    localparam int LINES = 13;

    localparam logic [1:0] MODE_HIZ         = 2'd0;
    localparam logic [1:0] MODE_OBSERVE     = 2'd1;
    localparam logic [1:0] MODE_FORCE       = 2'd2;
    localparam logic [1:0] MODE_OBSERVE_LOW = 2'd3;

    logic [4:0]       shift;
    logic [4:0]       applied;
    logic [LINES-1:0] held;     // lines as they stood before the applying edge
    logic             apply_toggle;
    logic             close_toggle;
    logic             gap;
    logic [LINES-1:0] decoded;
    logic [LINES-1:0] lines;

    // DECODE
    logic [2:0] channel;
    logic [1:0] mode;
    logic       connected;  // any mode but Hi-Z
    logic [7:0] select;

    assign channel = applied[2:0];
    assign mode    = applied[4:3];

    assign connected = mode != MODE_HIZ;
    assign select    = connected ? 8'b0000_0001 << channel : 8'b0000_0000;

    assign decoded = {
        !connected,
        mode == MODE_FORCE,
        mode == MODE_OBSERVE || mode == MODE_OBSERVE_LOW,
        mode == MODE_OBSERVE_LOW,
        mode == MODE_OBSERVE,
        select
    };

    // GAP AND OUTPUT LINES
    // The gap is the difference of two toggles, one per TCK edge, so it is
    // set by the applying edge and cleared by the next falling edge without
    // a flop clocked on both edges. Lines can only be cleared by the mask,
    // so every state of held keeps the decode exclusive.
    assign gap   = apply_toggle ^ close_toggle;
    assign lines = decoded & (gap ? held : {LINES{1'b1}});

    // SHIFT AND APPLY
    always_ff @(posedge tck or negedge rst_n) begin
        if (!rst_n) begin
            shift        <= '0;
            applied      <= '0;
            held         <= '0;
            apply_toggle <= 1'b0;
        end else if (update) begin
            applied      <= shift;
            held         <= lines;
            apply_toggle <= ~apply_toggle;
        end else begin
            shift <= {tdi, shift[4:1]};
        end
    end

    // CLOSE ON FALLING EDGE
    always_ff @(negedge tck or negedge rst_n) begin
        if (!rst_n)
            close_toggle <= 1'b0;
        else
            close_toggle <= apply_toggle;
    end

    assign tdo = shift[0];
    assign {bus_pulldown, force_path, output_switch, observe_low, observe, sel} = lines;

endmodule

// One input and one output vector keep the d_cosim port order known.
module nouba_ctrl_cosim (
    input  logic [3:0]  din,    // {rst_n, update, tdi, tck}
    output logic [13:0] dout    // {tdo, pulldown, force, output_switch, observe_low, observe, sel[7:0]}
);

    nouba_ctrl ctrl (
        .tck           (din[0]),
        .tdi           (din[1]),
        .update        (din[2]),
        .rst_n         (din[3]),
        .tdo           (dout[13]),
        .sel           (dout[7:0]),
        .observe       (dout[8]),
        .observe_low   (dout[9]),
        .output_switch (dout[10]),
        .force_path    (dout[11]),
        .bus_pulldown  (dout[12])
    );

endmodule
