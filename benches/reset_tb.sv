// ------------------------------------------------------------------------------
// reset_tb.sv   Unknown outputs after reset with the clock running
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

module reset_tb;

    localparam real PERIOD       = 20.0;   // ns, bench clock
    localparam real CHANGE       = 5.0;    // ns, inputs change after the rising edge
    localparam real SAMPLE       = 8.0;    // ns, outputs sampled after each edge
    localparam int  RESET_CYCLES = 4;
    localparam int  CTRL_BITS    = 23;

    logic        CLK   = 1'b0;
    logic        RST_N = 1'b0;
    logic        CE, WE;
    logic [3:0]  A;
    logic [15:0] D;
    logic [15:0] Q;

    int seed = 31;

    // ==========================================================================
    // Logic under test
    // ==========================================================================
    cahrow_model macro (.*);

    logic [3:0]  rtl_a_q, gate_a_q, routed_a_q;
    logic        rtl_rd_q, gate_rd_q, routed_rd_q;
    logic        rtl_wr_q, gate_wr_q, routed_wr_q;
    logic        rtl_wr_l, gate_wr_l, routed_wr_l;
    logic [15:0] rtl_d_l, gate_d_l, routed_d_l;

    cahrow_ctrl rtl (
        .CLK   (CLK),
        .RST_N (RST_N),
        .CE    (CE),
        .WE    (WE),
        .A     (A),
        .D     (D),
        .a_q   (rtl_a_q),
        .rd_q  (rtl_rd_q),
        .wr_q  (rtl_wr_q),
        .wr_l  (rtl_wr_l),
        .d_l   (rtl_d_l)
    );

    cahrow_ctrl_netlist gates (
        .CLK   (CLK),
        .RST_N (RST_N),
        .CE    (CE),
        .WE    (WE),
        .A     (A),
        .D     (D),
        .a_q   (gate_a_q),
        .rd_q  (gate_rd_q),
        .wr_q  (gate_wr_q),
        .wr_l  (gate_wr_l),
        .d_l   (gate_d_l)
    );

    cahrow_ctrl_routed routed (
        .CLK   (CLK),
        .RST_N (RST_N),
        .CE    (CE),
        .WE    (WE),
        .A     (A),
        .D     (D),
        .a_q   (routed_a_q),
        .rd_q  (routed_rd_q),
        .wr_q  (routed_wr_q),
        .wr_l  (routed_wr_l),
        .d_l   (routed_d_l)
    );

    // ==========================================================================
    // Unknown bits
    // ==========================================================================
    // A bit counts once, when it is unknown or floating in any sample.
    logic [15:0]          q_unknown      = '0;
    logic [CTRL_BITS-1:0] rtl_unknown    = '0;
    logic [CTRL_BITS-1:0] gate_unknown   = '0;
    logic [CTRL_BITS-1:0] routed_unknown = '0;

    function automatic logic [CTRL_BITS-1:0] unknown_bits(input logic [CTRL_BITS-1:0] value);
        for (int bit_index = 0; bit_index < CTRL_BITS; bit_index++)
            unknown_bits[bit_index] = value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1;
    endfunction

    function automatic string ctrl_name(input int bit_index);
        if (bit_index < 16)
            return $sformatf("d_l[%0d]", bit_index);
        case (bit_index)
            16: return "wr_l";
            17: return "wr_q";
            18: return "rd_q";
        endcase
        return $sformatf("a_q[%0d]", bit_index - 19);
    endfunction

    task automatic sample();
        q_unknown      |= unknown_bits(Q);
        rtl_unknown    |= unknown_bits({rtl_a_q, rtl_rd_q, rtl_wr_q, rtl_wr_l, rtl_d_l});
        gate_unknown   |= unknown_bits({gate_a_q, gate_rd_q, gate_wr_q, gate_wr_l, gate_d_l});
        routed_unknown |= unknown_bits({routed_a_q, routed_rd_q, routed_wr_q, routed_wr_l, routed_d_l});
    endtask

    // ==========================================================================
    // Stimulus
    // ==========================================================================
    task automatic drive(input bit access);
        logic [31:0] bits;
        bits = $urandom(seed);
        {CE, WE, A, D} = bits[21:0];
        if (!access)
            CE = 1'b0;
    endtask

    // One cycle from its rising edge, sampled in both phases when asked
    task automatic cycle(input bit check);
        CLK = 1'b1;
        #SAMPLE;
        if (check)
            sample();
        #(PERIOD / 2.0 - SAMPLE);
        CLK = 1'b0;
        #SAMPLE;
        if (check)
            sample();
        #(PERIOD / 2.0 - SAMPLE);
    endtask

    // ==========================================================================
    // Sequence
    // ==========================================================================
    // RST_N is held low with random inputs for a few cycles, and the outputs
    // are sampled in the last two. The address registers have no reset, so
    // they are known only after the first rising edge. After the release one
    // idle cycle is sampled, because a read of a word never written would
    // rightly give an unknown Q.
    initial begin
        int unknown;

        drive(1'b1);
        #(PERIOD / 2.0);
        for (int cycle_index = 0; cycle_index < RESET_CYCLES; cycle_index++) begin
            fork
                cycle(cycle_index >= RESET_CYCLES - 2);
                #CHANGE drive(1'b1);
            join
        end

        fork
            cycle(1'b0);
            #CHANGE begin
                RST_N = 1'b1;
                drive(1'b0);
            end
        join
        cycle(1'b1);

        for (int bit_index = 0; bit_index < 16; bit_index++)
            if (q_unknown[bit_index])
                $display("reset_tb: unknown Q[%0d]", bit_index);
        for (int bit_index = 0; bit_index < CTRL_BITS; bit_index++) begin
            if (rtl_unknown[bit_index])
                $display("reset_tb: unknown rtl.%s", ctrl_name(bit_index));
            if (gate_unknown[bit_index])
                $display("reset_tb: unknown gates.%s", ctrl_name(bit_index));
            if (routed_unknown[bit_index])
                $display("reset_tb: unknown routed.%s", ctrl_name(bit_index));
        end

        unknown = $countones(q_unknown) + $countones(rtl_unknown) + $countones(gate_unknown)
                + $countones(routed_unknown);
        $display("reset_tb: outputs_checked %0d unknown_outputs %0d",
                 16 + 3 * CTRL_BITS, unknown);
        $finish;
    end

endmodule
