// ------------------------------------------------------------------------------
// model_tb.sv   Read access of the model, both edges of Q
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

module model_tb #(
    parameter real VDD_V       = 1.2,
    parameter real C_REP_F     = 30e-15,
    parameter real C_RBL_F     = 15e-15,
    parameter real V_TRIP_V    = 0.6,
    parameter real I_READ_A    = 20e-6,
    parameter real I_LEAK_A    = 0.1e-6,
    parameter real I_KEEPER_A  = 2e-6,
    parameter real T_CLK_RWL_S = 0.5e-9,
    parameter real T_WL_S      = 0.1e-9,
    parameter real T_SENSE_S   = 0.2e-9,
    parameter real T_LE_S      = 0.1e-9,
    parameter real T_OUT_S     = 0.4e-9
);

    localparam real PERIOD = 20.0;   // ns, bench clock
    localparam real SETUP  = 3.0;    // ns, inputs ahead of the rising edge

    logic        CLK   = 1'b0;
    logic        RST_N = 1'b0;
    logic        CE    = 1'b0;
    logic        WE    = 1'b0;
    logic [3:0]  A     = 4'd0;
    logic [15:0] D     = 16'd0;
    logic [15:0] Q;

    cahrow_model #(
        .VDD_V       (VDD_V),
        .C_REP_F     (C_REP_F),
        .C_RBL_F     (C_RBL_F),
        .V_TRIP_V    (V_TRIP_V),
        .I_READ_A    (I_READ_A),
        .I_LEAK_A    (I_LEAK_A),
        .I_KEEPER_A  (I_KEEPER_A),
        .T_CLK_RWL_S (T_CLK_RWL_S),
        .T_WL_S      (T_WL_S),
        .T_SENSE_S   (T_SENSE_S),
        .T_LE_S      (T_LE_S),
        .T_OUT_S     (T_OUT_S)
    ) macro (.*);

    // ==========================================================================
    // Edge times of the timed read
    // ==========================================================================
    // Each bit keeps the time of its last change after RWL rises, so a Q that
    // falls and rises again is timed by its rise.
    logic        timing   = 1'b0;
    realtime     rwl_at   = -1.0;
    realtime     ended_at = -1.0;
    realtime     changed_at [16];
    logic [15:0] last;

    initial
        foreach (changed_at[bit_index])
            changed_at[bit_index] = -1.0;

    always @(posedge macro.rwl)
        if (timing)
            rwl_at = $realtime;

    // End of the timed read's phase, for a read that never reaches Q
    always @(negedge macro.rden)
        if (rwl_at >= 0.0 && ended_at < 0.0)
            ended_at = $realtime;

    always @(Q) begin
        if (timing && rwl_at >= 0.0)
            for (int bit_index = 0; bit_index < 16; bit_index++)
                if (Q[bit_index] !== last[bit_index])
                    changed_at[bit_index] = $realtime;
        last = Q;
    end

    // ==========================================================================
    // Cycles
    // ==========================================================================
    always #(PERIOD / 2) CLK = !CLK;

    task automatic cycle(input logic enable, input logic write, input logic [3:0] address,
                         input logic [15:0] data);
        @(posedge CLK);
        #(PERIOD - SETUP);
        CE = enable;
        WE = write;
        A = address;
        D = data;
    endtask

    // ==========================================================================
    // Sequence
    // ==========================================================================
    // Q holds 0x00FF from word 0 when word 15 (0xFF00) is read, so eight bits
    // fall and eight rise. A read that has not reached Q when its phase ends
    // leaves Q unknown, and only the length of that phase is printed, as a
    // lower bound of the access.
    initial begin : steps
        realtime rise;
        realtime fall;
        logic    complete;

        repeat (2) @(posedge CLK);
        #(PERIOD / 4) RST_N = 1'b1;

        cycle(1'b1, 1'b1, 4'd0,  16'h00ff);
        cycle(1'b1, 1'b1, 4'd15, 16'hff00);
        cycle(1'b1, 1'b0, 4'd0,  16'h0000);
        cycle(1'b1, 1'b0, 4'd15, 16'h0000);
        @(posedge CLK);
        timing = 1'b1;
        #(PERIOD - SETUP);
        CE = 1'b0;
        @(posedge CLK);
        timing = 1'b0;
        #1;

        complete = (rwl_at >= 0.0) && (Q === 16'hff00);
        rise = -1.0;
        fall = -1.0;
        for (int bit_index = 0; bit_index < 16; bit_index++) begin
            if (changed_at[bit_index] < 0.0)
                complete = 1'b0;
            else if (bit_index < 8)
                fall = (changed_at[bit_index] > fall) ? changed_at[bit_index] : fall;
            else
                rise = (changed_at[bit_index] > rise) ? changed_at[bit_index] : rise;
        end

        if (rwl_at >= 0.0 && ended_at > rwl_at && Q === 16'hxxxx)
            $display("model_unfinished_ns = %.4f", ended_at - rwl_at);
        else if (!complete)
            $display("model_tb: FAIL Q %h after the read of word 15, expected ff00 with every bit moved", Q);
        else begin
            $display("model_rise_ns = %.4f", rise - rwl_at);
            $display("model_fall_ns = %.4f", fall - rwl_at);
        end
        $finish;
    end

endmodule
