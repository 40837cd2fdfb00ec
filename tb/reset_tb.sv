`timescale 1ns / 1ps

module reset_tb;

    localparam int SEED = 77031;
    localparam real PERIOD = 100.0;

    logic       clk;
    logic       rst_n;
    logic       tmode;
    logic [7:0] therm;
    logic [7:0] sel;
    logic [3:0] code;

    dwa dut (.clk, .rst_n, .tmode, .therm, .sel, .code);

    int seed = SEED;
    int unknown = 0;
    int checks = 0;

    function automatic logic noisy_bit();
        case ($unsigned($random(seed)) % 4)
            0: return 1'bx;
            1: return 1'bz;
            2: return 1'b0;
            default: return 1'b1;
        endcase
    endfunction

    function automatic logic [7:0] noisy_byte();
        logic [7:0] value;
        for (int i = 0; i < 8; i++)
            value[i] = noisy_bit();
        return value;
    endfunction

    task automatic check(string when);
        logic [11:0] outputs;
        int bad;
        outputs = {code, sel};
        bad = 0;
        for (int i = 0; i < 12; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                bad++;
        if (bad > 0 && unknown < 40)
            $display("unknown %s: code %b sel %b", when, code, sel);
        unknown += bad;
        checks++;
    endtask

    // GARBAGE BEFORE AND DURING RESET
    initial begin
        rst_n = 1'bx;
        repeat (20) begin
            clk = noisy_bit();
            tmode = noisy_bit();
            therm = noisy_byte();
            #(PERIOD * 0.13);
        end

        rst_n = 1'b0;
        repeat (40) begin
            clk = noisy_bit();
            tmode = noisy_bit();
            therm = noisy_byte();
            #(PERIOD * 0.17);
        end

        // RELEASE WITH KNOWN INPUTS
        // From here on the clock, tmode and therm are known, and every output bit must be known at
        // the release and at every cycle after it. sel follows therm, so it is unknown while therm
        // is, by design.
        clk = 1'b0;
        tmode = 1'($random(seed));
        therm = 8'($random(seed));
        #(PERIOD * 0.1);
        rst_n = 1'b1;
        #1;
        check("at release");

        repeat (200) begin
            #(PERIOD * 0.4);
            clk = 1'b1;
            #(PERIOD * 0.4);
            check("in phase 2");
            #(PERIOD * 0.1);
            clk = 1'b0;
            #(PERIOD * 0.05);
            check("after phase 2");
            therm = 8'($random(seed));
            if ($unsigned($random(seed)) % 16 == 0)
                tmode = ~tmode;
            #(PERIOD * 0.05);
        end

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
