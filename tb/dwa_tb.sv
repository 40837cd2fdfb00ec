`timescale 1ns / 1ps

module dwa_tb;

    localparam int SEED = 20261220;
    localparam real PERIOD = 100.0;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       tmode = 1'b0;
    logic [7:0] therm = '0;
    logic [7:0] sel;
    logic [3:0] code;

    dwa dut (.clk, .rst_n, .tmode, .therm, .sel, .code);

    int seed = SEED;
    int failures = 0;
    int cycles = 0;
    int reported = 0;

    // REFERENCE MODEL
    int ref_ptr = 0;
    int ref_code = 0;
    int use_count [8];

    function automatic int ones(logic [7:0] value);
        int n = 0;
        for (int i = 0; i < 8; i++)
            n += value[i];
        return n;
    endfunction

    function automatic logic [7:0] model_sel(logic [7:0] value, int pointer, logic test);
        logic [7:0] result = '0;
        int n = ones(value);
        for (int j = 0; j < n; j++)
            result[test ? j : (pointer + j) % 8] = 1'b1;
        return result;
    endfunction

    task automatic fail(string what);
        failures++;
        if (reported < 20) begin
            reported++;
            $display("FAIL cycle %0d: %s", cycles, what);
        end
    endtask

    task automatic clear_use();
        for (int k = 0; k < 8; k++)
            use_count[k] = 0;
    endtask

    // The registers are checked and therm moves early in phase 1, and sel is checked late in
    // phase 2.
    task automatic cycle(logic [7:0] value, logic test);
        int low, high, n;
        logic [7:0] expected;

        #(PERIOD * 0.05);
        if (code !== 4'(ref_code))
            fail($sformatf("code %b, expected %0d", code, ref_code));
        therm = value;
        if (tmode && !test)
            clear_use();
        tmode = test;
        #(PERIOD * 0.45);
        clk = 1'b1;
        #(PERIOD * 0.4);

        n = ones(value);
        expected = model_sel(value, ref_ptr, test);
        if (sel !== expected)
            fail($sformatf("therm %b tmode %b ptr %0d: sel %b, expected %b", value, test, ref_ptr, sel, expected));
        if (ones(sel) != n)
            fail($sformatf("sel %b carries %0d units, therm %b has %0d", sel, ones(sel), value, n));

        if (!test) begin
            for (int k = 0; k < 8; k++)
                use_count[k] += sel[k];
            low = use_count[0];
            high = use_count[0];
            for (int k = 1; k < 8; k++) begin
                low = use_count[k] < low ? use_count[k] : low;
                high = use_count[k] > high ? use_count[k] : high;
            end
            if (high - low > 1)
                fail($sformatf("unit use spread %0d (min %0d, max %0d)", high - low, low, high));
        end

        #(PERIOD * 0.1);
        clk = 1'b0;
        ref_ptr = test ? 0 : (ref_ptr + n) % 8;
        ref_code = n;
        cycles++;
    endtask

    function automatic logic [7:0] thermometer(int n);
        return 8'((9'h0ff) >> (8 - n));
    endfunction

    function automatic logic [7:0] random_level();
        return thermometer($unsigned($random(seed)) % 9);
    endfunction

    // One flipped bit, so the level moves by one
    function automatic logic [7:0] bubble();
        logic [7:0] value;
        value = random_level();
        value[$unsigned($random(seed)) % 8] ^= 1'b1;
        return value;
    endfunction

    task automatic reset_model();
        ref_ptr = 0;
        ref_code = 0;
        clear_use();
        rst_n = 1'b0;
        #(PERIOD * 0.02);
        if (code !== 4'd0)
            fail($sformatf("code %b during reset", code));
        rst_n = 1'b1;
    endtask

    // STIMULUS
    initial begin
        #(PERIOD * 0.01);
        reset_model();

        // extremes
        repeat (20) cycle(8'h00, 1'b0);
        repeat (20) cycle(8'hff, 1'b0);
        for (int n = 0; n <= 8; n++)
            repeat (40) cycle(thermometer(n), 1'b0);
        for (int i = 0; i < 200; i++)
            cycle(i % 2 ? 8'hff : 8'h00, 1'b0);
        for (int i = 0; i < 200; i++)
            cycle(thermometer(i % 9), 1'b0);

        // random levels and bubbles
        repeat (2000) cycle(random_level(), 1'b0);
        repeat (1000) cycle(bubble(), 1'b0);
        repeat (1000) cycle(8'($random(seed)), 1'b0);

        // test mode toggled mid-run
        for (int block = 0; block < 40; block++) begin
            logic test;
            int length;
            test = block % 2;
            length = 1 + $unsigned($random(seed)) % 30;
            repeat (length) cycle($unsigned($random(seed)) % 4 == 0 ? bubble() : random_level(), test);
        end

        // reset mid-run
        repeat (37) cycle(random_level(), 1'b0);
        reset_model();
        repeat (500) cycle(random_level(), 1'b0);
        repeat (15) cycle(random_level(), 1'b1);
        reset_model();
        repeat (200) cycle(bubble(), 1'b0);

        // long runs of one level
        for (int n = 1; n < 8; n++)
            repeat (64) cycle(thermometer(n), 1'b0);

        #(PERIOD * 0.05);
        if (code !== 4'(ref_code))
            fail($sformatf("code %b, expected %0d", code, ref_code));

        $display("cycles = %0d", cycles);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
