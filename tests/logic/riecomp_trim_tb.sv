// ----------------------------------------------------------------------------
// riecomp_trim_tb.sv : self-checking testbench of the trim register
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module riecomp_trim_tb;

    localparam real PERIOD   = 20.0;
    localparam int  CYCLES   = 4000;
    localparam int  RESET_CODE = 7;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       we;
    logic [2:0] wdata;
    logic [2:0] trim;
    logic [2:0] trim_b;

    riecomp_trim dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .we     (we),
        .wdata  (wdata),
        .trim   (trim),
        .trim_b (trim_b)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Model and checks
    // ------------------------------------------------------------------------
    // The model holds the code that the register should present. Checks run
    // on the falling clock edge, away from the active edge, and right after
    // an asynchronous reset.

    int         expected;
    bit         reset_seen      = 1'b0;
    int         failures        = 0;
    int         unknown_outputs = 0;
    int         checks          = 0;
    int         seed            = 20261;

    task automatic check(input string where);
        int unknown;
        unknown = 0;
        for (int bit_index = 0; bit_index < 3; bit_index++) begin
            if ($isunknown(trim[bit_index]))   unknown++;
            if ($isunknown(trim_b[bit_index])) unknown++;
        end
        checks++;
        if (reset_seen) unknown_outputs += unknown;
        if (unknown != 0 || trim !== 3'(expected) || trim_b !== ~3'(expected)) begin
            failures++;
            $display("FAIL at %0t (%s): trim %b trim_b %b, model code %0d",
                     $time, where, trim, trim_b, expected);
        end
    endtask

    // ------------------------------------------------------------------------
    // Operations, each starting and ending just after a falling edge
    // ------------------------------------------------------------------------

    task automatic write_code(input int code);
        we    = 1'b1;
        wdata = 3'(code);
        @(negedge clk);
        expected = code;
        #1 check("write");
    endtask

    task automatic idle(input logic [2:0] data);
        we    = 1'b0;
        wdata = data;
        @(negedge clk);
        #1 check("idle");
    endtask

    // Reset is asserted a quarter period after the falling edge and checked
    // at once, so the check shows that it acts without a clock.
    task automatic pulse_reset(input int cycles, input logic write_during);
        #(PERIOD / 4 - 1);
        rst_n = 1'b0;
        reset_seen = 1'b1;
        expected = RESET_CODE;
        #1 check("reset asserted");
        we    = write_during;
        wdata = 3'($random(seed));
        repeat (cycles) begin
            @(negedge clk);
            #1 check("reset held");
        end
        rst_n = 1'b1;
        we    = 1'b0;
        #1 check("reset released");
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        int choice;

        $timeformat(-9, 1, " ns", 0);

        // power-up with every input unknown, then reset under a running clock
        rst_n = 1'bx;
        we    = 1'bx;
        wdata = 3'bx;
        @(negedge clk);
        @(negedge clk);
        #(PERIOD / 4);
        rst_n = 1'b0;
        reset_seen = 1'b1;
        expected = RESET_CODE;
        #1 check("power-up reset");
        repeat (3) begin
            @(negedge clk);
            #1 check("power-up reset held, inputs unknown");
        end
        we = 1'b0;
        wdata = 3'b000;
        @(negedge clk);
        rst_n = 1'b1;
        #1 check("power-up reset released");

        // every code, then every code again from each other code
        for (int code = 0; code < 8; code++) begin
            write_code(code);
            idle(~3'(code));
        end
        for (int from = 0; from < 8; from++)
            for (int to = 0; to < 8; to++) begin
                write_code(from);
                write_code(to);
            end

        // a write on the edge that reset is held over is lost
        write_code(2);
        pulse_reset(2, 1'b1);
        idle(3'b101);

        // random operations from a fixed seed
        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            choice = $unsigned($random(seed)) % 16;
            if (choice < 9)
                write_code($unsigned($random(seed)) % 8);
            else if (choice < 15)
                idle(3'($random(seed)));
            else
                pulse_reset(1 + $unsigned($random(seed)) % 3, 1'($random(seed)));
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
