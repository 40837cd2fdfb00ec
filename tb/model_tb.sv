// DWA balance at every cycle while the loop model converts a 0.8 FS tone.
`timescale 1ns / 1ps

module model_tb;

    datsam_model loop ();

    int use_count [8];
    int failures = 0;
    int cycles = 0;
    int reported = 0;
    int lowest = 8;
    int highest = 0;

    function automatic int ones(logic [7:0] value);
        int n = 0;
        for (int i = 0; i < 8; i++)
            n += value[i];
        return n;
    endfunction

    task automatic fail(string what);
        failures++;
        if (reported < 20) begin
            reported++;
            $display("FAIL cycle %0d: %s", cycles, what);
        end
    endtask

    initial
        for (int k = 0; k < 8; k++)
            use_count[k] = 0;

    // sel is sampled just after phase 2 rises, where the model's DAC takes it.
    always @(posedge loop.clk) begin
        int low, high;
        #1;
        if (loop.rst_n) begin
            if (ones(loop.sel) != ones(loop.therm))
                fail($sformatf("sel %b carries %0d units, therm %b has %0d", loop.sel, ones(loop.sel),
                    loop.therm, ones(loop.therm)));
            for (int k = 0; k < 8; k++)
                use_count[k] += loop.sel[k];
            low = use_count[0];
            high = use_count[0];
            for (int k = 1; k < 8; k++) begin
                low = use_count[k] < low ? use_count[k] : low;
                high = use_count[k] > high ? use_count[k] : high;
            end
            if (high - low > 1)
                fail($sformatf("unit use spread %0d (min %0d, max %0d)", high - low, low, high));
            lowest = ones(loop.sel) < lowest ? ones(loop.sel) : lowest;
            highest = ones(loop.sel) > highest ? ones(loop.sel) : highest;
            cycles++;
        end
    end

    // A tone that never reaches the outer codes would leave the balance untested there.
    final begin
        if (lowest > 1 || highest < 7) begin
            failures++;
            $display("FAIL: the tone spans codes %0d to %0d only", lowest, highest);
        end
        $display("cycles = %0d", cycles);
        $display("failures = %0d", failures);
    end

endmodule
