// Real-number model of the DATSAM loop around the DWA logic, one clock cycle per step.
`timescale 1ns / 1ps

module datsam_model;

    // RUN
    string params_path, codes_path, trace_path;
    integer reset_cycles, settle_cycles, counted_cycles;
    integer tmode_level;

    // INPUT (differential volts)
    real input_dc, tone_amplitude, tone_cycles;

    // BLOCK PARAMETERS
    real vref;                        // vrefp - vrefn at the pins
    real unit1 [0:7];                 // int1 unit k over Cf1, mean of the two sides
    real unit2 [0:7];                 // int2 unit k over Cf2, which samples x1 as Ci2 does
    real ci2;                         // Ci2 over Cf2
    real gain1, gain2;                // OTA DC gain, V/V
    real tau1, tau2;                  // linear settling time constants, ns
    real swing1, swing2;              // linear swing, differential peak, V
    real threshold [0:7];             // comparator j trips when y exceeds it, V
    real offset [0:7];                // comparator input offsets, V
    real noise_sigma;                 // input-referred white noise per sample, V
    real transfer_time;               // phase 2 length, ns
    integer noise_seed;

    // LOOP STATE
    real x1, y, u, v1, v2;
    real leak1, scale1, leak2, scale2, settle1, settle2;
    real x1_peak, y_peak;
    logic clk, rst_n, tmode;
    logic [7:0] therm;
    wire [7:0] sel;
    wire [3:0] code;

    dwa logic_core (.clk(clk), .rst_n(rst_n), .tmode(tmode), .therm(therm), .sel(sel), .code(code));

    // PARAMETER FILE
    // Lines of "name value"; arrays as name_k. Every parameter must be given once.
    integer given;
    task automatic read_params(input string path);
        integer handle, status, index;
        logic [8*24-1:0] name;            // Icarus scans text into vectors, not strings
        real value;
        handle = $fopen(path, "r");
        if (handle == 0) begin
            $display("model: cannot open %s", path);
            $fatal(1);
        end
        given = 0;
        while (!$feof(handle)) begin
            status = $fscanf(handle, "%s %f\n", name, value);
            if (status == 2) begin
                given = given + 1;
                if ($sscanf(name, "unit1_%d", index) == 1) unit1[index] = value;
                else if ($sscanf(name, "unit2_%d", index) == 1) unit2[index] = value;
                else if ($sscanf(name, "threshold_%d", index) == 1) threshold[index] = value;
                else if ($sscanf(name, "offset_%d", index) == 1) offset[index] = value;
                else case (name)
                    "vref": vref = value;
                    "ci2": ci2 = value;
                    "gain1": gain1 = value;
                    "gain2": gain2 = value;
                    "tau1_ns": tau1 = value;
                    "tau2_ns": tau2 = value;
                    "swing1": swing1 = value;
                    "swing2": swing2 = value;
                    "noise_sigma": noise_sigma = value;
                    "transfer_ns": transfer_time = value;
                    "noise_seed": noise_seed = $rtoi(value);
                    "input_dc": input_dc = value;
                    "tone_amplitude": tone_amplitude = value;
                    "tone_cycles": tone_cycles = value;
                    "tmode": tmode_level = $rtoi(value);
                    "reset_cycles": reset_cycles = $rtoi(value);
                    "settle_cycles": settle_cycles = $rtoi(value);
                    "counted_cycles": counted_cycles = $rtoi(value);
                    default: begin
                        $display("model: unknown parameter %s", name);
                        $fatal(1);
                    end
                endcase
            end else if (status > 0 || !$feof(handle)) begin
                $display("model: unreadable line in %s", path);
                $fatal(1);
            end
        end
        $fclose(handle);
        if (given != 32 + 18) begin
            $display("model: %0d parameters in %s, expected %0d", given, path, 32 + 18);
            $fatal(1);
        end
    endtask

    // GAUSSIAN SAMPLES
    // A seeded xorshift generator and Box-Muller, so a run repeats exactly on any simulator.
    logic [63:0] state;
    function automatic real uniform();
        state = state ^ (state << 13);
        state = state ^ (state >> 7);
        state = state ^ (state << 17);
        // $itor takes 32 bits, so the 53-bit fraction is built from two parts.
        return ($itor(state[63:38]) * 134217728.0 + $itor(state[37:11]) + 0.5) / 9007199254740992.0;
    endfunction
    function automatic real gaussian();
        real r, phi;
        r = $sqrt(-2.0 * $ln(uniform()));
        phi = 6.283185307179586 * uniform();
        return r * $cos(phi);
    endfunction

    function automatic real clip(input real value, input real limit);
        if (value > limit) return limit;
        if (value < -limit) return -limit;
        return value;
    endfunction

    // ONE CONVERSION
    integer n, k, handle, trace;
    real sampled1, sampled2, sum1, sum2, step1, step2;
    initial begin
        if (!$value$plusargs("params=%s", params_path) || !$value$plusargs("codes=%s", codes_path)) begin
            $display("model: give +params=FILE and +codes=FILE");
            $fatal(1);
        end
        read_params(params_path);
        state = 64'h9e3779b97f4a7c15 ^ noise_seed;
        handle = $fopen(codes_path, "w");
        trace = 0;
        if ($value$plusargs("trace=%s", trace_path))
            trace = $fopen(trace_path, "w");

        // An SC integrator whose OTA has gain A and whose capacitors sum to a times Cf leaks by
        // (1 + 1/A) / (1 + (1 + a)/A) a cycle and scales its input by 1 / (1 + (1 + a)/A).
        sum1 = 0.0;
        sum2 = ci2;
        for (k = 0; k < 8; k++) begin
            sum1 = sum1 + unit1[k];
            sum2 = sum2 + unit2[k];
        end
        scale1 = 1.0 / (1.0 + (1.0 + sum1) / gain1);
        leak1 = (1.0 + 1.0 / gain1) * scale1;
        scale2 = 1.0 / (1.0 + (1.0 + sum2) / gain2);
        leak2 = (1.0 + 1.0 / gain2) * scale2;
        settle1 = 1.0 - $exp(-transfer_time / tau1);
        settle2 = 1.0 - $exp(-transfer_time / tau2);

        x1 = 0.0;
        y = 0.0;
        x1_peak = 0.0;
        y_peak = 0.0;
        tmode = tmode_level[0];
        clk = 1'b0;
        rst_n = 1'b0;
        therm = 8'h00;
        #1;
        for (n = 0; n < reset_cycles + settle_cycles + counted_cycles; n++) begin
            // Phase 1: the flash reads y, int1 samples the input, int2 samples x1.
            rst_n = (n >= reset_cycles);
            for (k = 0; k < 8; k++)
                therm[k] = rst_n && (y > threshold[k] + offset[k]);
            u = input_dc + tone_amplitude * $sin(6.283185307179586 * tone_cycles * (n - reset_cycles - settle_cycles)
                / counted_cycles) + noise_sigma * gaussian();
            sampled1 = u;
            sampled2 = x1;
            #50;

            // Phase 2: both integrators take their charge with the DAC set by sel.
            clk = 1'b1;
            v1 = 0.0;
            v2 = 0.0;
            for (k = 0; k < 8; k++) begin
                v1 = v1 + unit1[k] * (sel[k] ? vref : -vref);
                v2 = v2 + unit2[k] * (sel[k] ? vref : -vref);
            end
            step1 = sum1 * sampled1 - v1;
            step2 = sum2 * sampled2 - v2;
            if (rst_n) begin
                x1 = clip(leak1 * x1 + settle1 * scale1 * step1, swing1);
                y = clip(leak2 * y + settle2 * scale2 * step2, swing2);
            end
            #48;

            // Phase 2 falls: the logic registers the pointer and the code.
            clk = 1'b0;
            #2;
            if (n >= reset_cycles) begin
                if (x1 > x1_peak) x1_peak = x1;
                if (-x1 > x1_peak) x1_peak = -x1;
                if (y > y_peak) y_peak = y;
                if (-y > y_peak) y_peak = -y;
            end
            if (n >= reset_cycles + settle_cycles)
                $fdisplay(handle, "%0d", code);
            if (trace != 0)
                $fdisplay(trace, "%0d %0d %0d %0d %.6e %.6e", n, rst_n, therm, sel, x1, y);
        end
        $fclose(handle);
        if (trace != 0)
            $fclose(trace);
        $display("x1_peak = %.6e", x1_peak);
        $display("y_peak = %.6e", y_peak);
        $finish;
    end

endmodule
