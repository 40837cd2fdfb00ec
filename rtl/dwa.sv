// Data weighted averaging of the eight DAC units, with a thermometer-order test mode.

module dwa (
    input  logic       clk,   // phase 2, falling edge active
    input  logic       rst_n,
    input  logic       tmode,
    input  logic [7:0] therm,
    output logic [7:0] sel,
    output logic [3:0] code
);

    logic [3:0] count;
    logic [2:0] ptr;
    logic [7:0] thermometer;
    logic [15:0] doubled;

    // ONES COUNT
    always_comb begin
        count = '0;
        for (int i = 0; i < 8; i++)
            count = count + 4'(therm[i]);
    end

    // ROTATION
    assign thermometer = 8'(9'h0ff >> (4'd8 - count));
    assign doubled = {thermometer, thermometer} << ptr;
    assign sel = tmode ? thermometer : doubled[15:8];

    // POINTER AND CODE
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ptr  <= '0;
            code <= '0;
        end else begin
            ptr  <= tmode ? 3'd0 : ptr + count[2:0];
            code <= count;
        end
    end

endmodule
