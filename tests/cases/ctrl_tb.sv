// ------------------------------------------------------------------------------
// ctrl_tb.sv   Self-checking testbench of the control logic
// ------------------------------------------------------------------------------

`timescale 1ns/10ps

module ctrl_tb;

    localparam real PERIOD = 20.0;
    localparam int  CYCLES = 400;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b0;
    logic        CE = 1'b0;
    logic        WE = 1'b0;
    logic [3:0]  A = 4'd0;
    logic [15:0] D = 16'd0;
    logic [3:0]  a_q;
    logic        rd_q, wr_q, wr_l;
    logic [15:0] d_l;

    cahrow_ctrl dut (.*);

    // Reference
    logic [3:0]  ref_a;
    logic        ref_rd, ref_wr, ref_wrl;
    logic [15:0] ref_dq, ref_dl;
    int          errors = 0;

    // The data registers are checked as well, because a clock gate that also
    // opened in read cycles would not show at the outputs.
    task automatic check(input string phase);
        if (rd_q !== ref_rd || wr_q !== ref_wr || wr_l !== ref_wrl ||
            a_q !== ref_a || d_l !== ref_dl || dut.d_q !== ref_dq) begin
            errors++;
            $display("%0t %s: rd_q %b/%b wr_q %b/%b wr_l %b/%b a_q %h/%h d_l %h/%h d_q %h/%h",
                     $time, phase, rd_q, ref_rd, wr_q, ref_wr, wr_l, ref_wrl,
                     a_q, ref_a, d_l, ref_dl, dut.d_q, ref_dq);
        end
    endtask

    // One cycle from a rising edge, with the inputs for the next edge applied 5 ns in
    task automatic cycle(input logic reset_n, input logic ce, input logic we,
                         input logic [3:0] address, input logic [15:0] data);
        CLK = 1'b1;
        if (RST_N) begin
            ref_rd = CE & !WE;
            ref_wr = CE & WE;
        end
        ref_a = A;
        if (CE & WE)
            ref_dq = D;

        #5 {RST_N, CE, WE, A, D} = {reset_n, ce, we, address, data};
        if (!RST_N) begin
            {ref_rd, ref_wr, ref_wrl} = 3'b000;
            ref_dl = '0;
        end
        #3 check("high");

        #2 CLK = 1'b0;
        if (RST_N) begin
            ref_wrl = ref_wr;
            if (ref_wr)
                ref_dl = ref_dq;
        end
        #8 check("low");
        #2;
    endtask

    int seed = 7;

    initial begin
        {ref_rd, ref_wr, ref_wrl} = 3'b000;
        ref_a = 'x;
        ref_dq = 'x;
        ref_dl = '0;

        // Reset, then write, read, idle, write, read
        {RST_N, CE, WE, A, D} = {1'b0, 1'b1, 1'b1, 4'd5, 16'ha5c3};
        #(PERIOD / 2);
        cycle(1'b1, 1'b1, 1'b1, 4'd5, 16'ha5c3);
        cycle(1'b1, 1'b1, 1'b0, 4'd9, 16'h1234);
        cycle(1'b1, 1'b0, 1'b0, 4'd3, 16'hffff);
        cycle(1'b1, 1'b1, 1'b1, 4'd12, 16'h0f0f);
        cycle(1'b1, 1'b1, 1'b0, 4'd0, 16'h0000);
        cycle(1'b1, 1'b1, 1'b1, 4'd1, 16'hbeef);

        // Random cycles
        void'($urandom(seed));
        repeat (CYCLES)
            cycle(1'b1, $urandom % 2, $urandom % 2, $urandom % 16, $urandom % 65536);

        // Reset in the high phase of a write cycle
        cycle(1'b1, 1'b1, 1'b1, 4'd6, 16'h5a5a);
        cycle(1'b0, 1'b1, 1'b1, 4'd7, 16'h0001);
        cycle(1'b0, 1'b1, 1'b0, 4'd8, 16'h0002);
        cycle(1'b1, 1'b1, 1'b0, 4'd8, 16'h0002);
        cycle(1'b1, 1'b0, 1'b0, 4'd8, 16'h0002);

        if (errors == 0)
            $display("PASS %0d cycles", CYCLES + 11);
        else
            $display("FAIL %0d errors", errors);
        $finish;
    end

endmodule
