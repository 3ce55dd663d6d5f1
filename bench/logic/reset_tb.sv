// Reset test of the test-control register with its inputs unknown or toggling.

`timescale 1ns / 1ps

module reset_tb;

    logic       tck;
    logic       tdi;
    logic       update;
    logic       rst_n;
    logic       tdo;
    logic [7:0] sel;
    logic       observe;
    logic       observe_low;
    logic       output_switch;
    logic       force_path;
    logic       bus_pulldown;

    integer seed = 11;
    int     unknowns = 0;
    int     samples = 0;

    nouba_ctrl dut (.*);

    // A random 0, 1 or X, X taking half the draws
    function automatic logic random_level();
        int draw;
        draw = $unsigned($random(seed)) % 4;
        return draw == 0 ? 1'b0 : draw == 1 ? 1'b1 : 1'bx;
    endfunction

    task automatic scramble(int steps);
        repeat (steps) begin
            tck    = random_level();
            tdi    = random_level();
            update = random_level();
            #5;
        end
    endtask

    // Every line but the pull-down must be low, and TDO must be known.
    task automatic check(string when);
        logic [13:0] levels;
        logic [13:0] wanted;
        logic [13:0] bad;
        levels = {tdo, bus_pulldown, force_path, output_switch, observe_low, observe, sel};
        wanted = {tdo, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 8'h00};
        bad = '0;
        for (int k = 0; k < 14; k++) begin
            if ($isunknown(levels[k]) || (k < 13 && levels[k] !== wanted[k]))
                bad[k] = 1'b1;
        end
        samples++;
        if (bad != 0) begin
            unknowns += $countones(bad);
            $display("reset: %s at %0d ns, {tdo, pulldown, force, output_switch, observe_low, observe, sel} = %b",
                when, $time, levels);
        end
    endtask

    task automatic shift_word(logic [4:0] word);
        update = 1'b0;
        for (int bit_index = 0; bit_index < 5; bit_index++) begin
            tdi = word[bit_index];
            #10 tck = 1'b1;
            #10 tck = 1'b0;
        end
        update = 1'b1;
        #10 tck = 1'b1;
        #10 tck = 1'b0;
        update = 1'b0;
    endtask

    task automatic hold_reset(string when);
        rst_n = 1'b0;
        #1;
        for (int k = 0; k < 40; k++) begin
            scramble(1);
            check(when);
        end
    endtask

    initial begin
        // POWER-UP
        // Everything starts unknown, RST_N too, and toggles before reset is asserted.
        tck    = 1'bx;
        tdi    = 1'bx;
        update = 1'bx;
        rst_n  = 1'bx;
        #20;
        scramble(20);

        hold_reset("power-up reset with inputs unknown or toggling");

        // RESET FROM USE
        // Release, apply observe on IN2 and then observe with the twin on IN5, then reset again while
        // the inputs are scrambled.
        tck    = 1'b0;
        tdi    = 1'b0;
        update = 1'b0;
        #10 rst_n = 1'b1;
        #10;
        shift_word(5'b01_010);
        #10;
        if (observe !== 1'b1 || output_switch !== 1'b1 || sel !== 8'b0000_0100) begin
            $display("reset: observe on IN2 was not applied before the second reset");
            unknowns++;
        end
        shift_word(5'b11_110);
        #10;
        if (observe_low !== 1'b1 || observe !== 1'b0 || output_switch !== 1'b1 || sel !== 8'b0100_0000) begin
            $display("reset: observe with the twin on IN5 was not applied before the second reset");
            unknowns++;
        end
        scramble(3);
        hold_reset("reset after use with inputs unknown or toggling");

        // TCK parked high with UPDATE high, so a flop clocked on either edge could reload.
        tck    = 1'b1;
        update = 1'b1;
        tdi    = 1'bx;
        #20 check("reset with TCK and UPDATE high");

        $display("reset_samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
