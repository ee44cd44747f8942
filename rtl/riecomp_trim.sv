// ----------------------------------------------------------------------------
// riecomp_trim.sv : Miller trim code register, bit and complement
// ----------------------------------------------------------------------------

module riecomp_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       we,
    input  logic [2:0] wdata,
    output logic [2:0] trim,
    output logic [2:0] trim_b
);

    // Reset to code 7, the largest Miller capacitor and the most damped loop.
    // Each complement has its own flop, so no inverter delay skews a pair of
    // bank gates against each other.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim   <= 3'b111;
            trim_b <= 3'b000;
        end else if (we) begin
            trim   <= wdata;
            trim_b <= ~wdata;
        end
    end

endmodule
