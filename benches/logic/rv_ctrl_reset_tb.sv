`timescale 1ns/1ps

// Reset test of rv_ctrl: inputs held from time zero with no edge, outputs read after reset.
module rv_ctrl_reset_tb;

    // Held inputs
    // Initialisers are applied before any process starts, so these inputs
    // never change and no always block sees an edge on them at time zero.
    logic low = 1'b0;
    logic high = 1'b1;

    // The running clock starts in the same way and has its first edge at 5 ns.
    logic clock = 1'b0;

    always #5 clock = ~clock;

    // RST_N is released at 1 us in every variant, through its own variable.
    logic rst_n = 1'b0;

    typedef struct packed {
        logic        en_a, refsel, clamp, dir, preset, valid, ovr;
        logic [11:0] code;
    } outputs_t;

    outputs_t stopped_low, stopped_high, enabled_stopped, running, enabled_running;

    rv_ctrl clock_stopped_low (
        .CLK(low), .RST_N(rst_n), .EN(low), .CMP(low),
        .EN_A(stopped_low.en_a), .REFSEL(stopped_low.refsel), .CLAMP(stopped_low.clamp),
        .DIR(stopped_low.dir), .PRESET(stopped_low.preset), .CODE(stopped_low.code),
        .VALID(stopped_low.valid), .OVR(stopped_low.ovr));

    rv_ctrl clock_stopped_high (
        .CLK(high), .RST_N(rst_n), .EN(low), .CMP(high),
        .EN_A(stopped_high.en_a), .REFSEL(stopped_high.refsel), .CLAMP(stopped_high.clamp),
        .DIR(stopped_high.dir), .PRESET(stopped_high.preset), .CODE(stopped_high.code),
        .VALID(stopped_high.valid), .OVR(stopped_high.ovr));

    rv_ctrl enabled_clock_stopped (
        .CLK(low), .RST_N(rst_n), .EN(high), .CMP(low),
        .EN_A(enabled_stopped.en_a), .REFSEL(enabled_stopped.refsel), .CLAMP(enabled_stopped.clamp),
        .DIR(enabled_stopped.dir), .PRESET(enabled_stopped.preset), .CODE(enabled_stopped.code),
        .VALID(enabled_stopped.valid), .OVR(enabled_stopped.ovr));

    rv_ctrl clock_running_disabled (
        .CLK(clock), .RST_N(rst_n), .EN(low), .CMP(low),
        .EN_A(running.en_a), .REFSEL(running.refsel), .CLAMP(running.clamp),
        .DIR(running.dir), .PRESET(running.preset), .CODE(running.code),
        .VALID(running.valid), .OVR(running.ovr));

    rv_ctrl clock_running_enabled (
        .CLK(clock), .RST_N(rst_n), .EN(high), .CMP(high),
        .EN_A(enabled_running.en_a), .REFSEL(enabled_running.refsel), .CLAMP(enabled_running.clamp),
        .DIR(enabled_running.dir), .PRESET(enabled_running.preset), .CODE(enabled_running.code),
        .VALID(enabled_running.valid), .OVR(enabled_running.ovr));

    // Unknown outputs, one count for each port
    function automatic int unknowns(input outputs_t value);
        return ((^value.en_a) === 1'bx) + ((^value.refsel) === 1'bx) + ((^value.clamp) === 1'bx)
             + ((^value.dir) === 1'bx) + ((^value.preset) === 1'bx) + ((^value.valid) === 1'bx)
             + ((^value.ovr) === 1'bx) + ((^value.code) === 1'bx);
    endfunction

    function automatic string names(input outputs_t value);
        string text = "";
        if ((^value.en_a) === 1'bx) text = {text, " EN_A"};
        if ((^value.refsel) === 1'bx) text = {text, " REFSEL"};
        if ((^value.clamp) === 1'bx) text = {text, " CLAMP"};
        if ((^value.dir) === 1'bx) text = {text, " DIR"};
        if ((^value.preset) === 1'bx) text = {text, " PRESET"};
        if ((^value.code) === 1'bx) text = {text, " CODE"};
        if ((^value.valid) === 1'bx) text = {text, " VALID"};
        if ((^value.ovr) === 1'bx) text = {text, " OVR"};
        return text;
    endfunction

    int total = 0;

    task automatic show(input string variant, input string phase, input outputs_t value);
        total += unknowns(value);
        $display("unknown %s %s %0d%s", variant, phase, unknowns(value), names(value));
    endtask

    task automatic show_all(input string phase);
        show("clock_stopped_low", phase, stopped_low);
        show("clock_stopped_high", phase, stopped_high);
        show("enabled_clock_stopped", phase, enabled_stopped);
        show("clock_running_disabled", phase, running);
        show("clock_running_enabled", phase, enabled_running);
    endtask

    // Outputs are read after 1 us of reset, then 1 us after RST_N's release.
    initial begin
        #1000.5;
        show_all("held");
        rst_n = 1'b1;
        #1000;
        show_all("released");
        $display("reset_unknowns = %0d", total);
        $display("done = 1");
        $finish(0);
    end

endmodule
