// ------------------------------------------------------------------------------
// cahrow_model.sv   Real-number model of the Cahrow macro
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

module cahrow_model #(
    // Replica path, each at the sense trip voltage of the corner
    parameter real VDD_V       = 1.2,      // V, supply
    parameter real C_REP_F     = 30e-15,   // F, replica RBL with its added load (extracted core)
    parameter real C_RBL_F     = 15e-15,   // F, slowest data RBL (extracted core)
    parameter real V_TRIP_V    = 0.6,      // V, sense inverter trip (cahrow_column)
    parameter real I_READ_A    = 20e-6,    // A, replica cell read current (cahrow_bitcell)
    parameter real I_LEAK_A    = 0.1e-6,   // A, 15 unread cells on the replica RBL (cahrow_bitcell)
    parameter real I_KEEPER_A  = 2e-6,     // A, keeper against the read (cahrow_column)

    // Gate delays
    parameter real T_CLK_RWL_S = 0.5e-9,   // s, CLK 50% to RWL 50% at the driver (cahrow_phase, cahrow_decoder)
    parameter real T_WL_S      = 0.1e-9,   // s, RWL at the driver to the far cell (cahrow_core)
    parameter real T_SENSE_S   = 0.2e-9,   // s, RBL at the trip to RSO 50% (cahrow_column)
    parameter real T_LE_S      = 0.1e-9,   // s, RSO to LE (cahrow_phase)
    parameter real T_OUT_S     = 0.4e-9    // s, LE to Q 50% into 10 fF (cahrow_dout)
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        CE,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q
);

    // ==========================================================================
    // Read access
    // ==========================================================================
    // The unread cells' leakage helps the read cell discharge the RBL, and the
    // keeper opposes both. The replica sets when every latch opens, so a Q
    // that falls follows it. A Q that rises also waits for its own column,
    // which the data RBL times, and a data column slower than the replica
    // lets Q fall when the latch opens and rise when its SO arrives.
    //
    // A keeper at or above the read and leakage currents holds the RBLs above
    // the trip, so the read never completes. The latches then stay closed,
    // and Q turns unknown when the read enable falls at the end of the phase,
    // as for any read that has not reached Q by then.

    localparam real I_NET_A    = I_READ_A + I_LEAK_A - I_KEEPER_A;
    localparam bit  NO_TRIP    = I_NET_A <= 0.0;
    localparam real T_REP_S    = NO_TRIP ? 0.0 : C_REP_F * (VDD_V - V_TRIP_V) / I_NET_A;
    localparam real T_RBL_S    = NO_TRIP ? 0.0 : C_RBL_F * (VDD_V - V_TRIP_V) / I_NET_A;
    localparam real T_LATCH_S  = T_WL_S + T_REP_S + T_SENSE_S + T_LE_S;
    localparam real T_DATA_S   = T_WL_S + T_RBL_S + T_SENSE_S;
    localparam bit  DATA_LATE  = T_DATA_S > T_LATCH_S;

    localparam real T_FALL_NS  = (T_LATCH_S + T_OUT_S) * 1e9;
    localparam real T_RISE_NS  = ((DATA_LATE ? T_DATA_S : T_LATCH_S) + T_OUT_S) * 1e9;
    localparam real T_RWL_NS   = T_CLK_RWL_S * 1e9;

    // ==========================================================================
    // Registers and latches
    // ==========================================================================
    logic [3:0]  a_q;
    logic        rd_q, wr_q, wr_l;
    logic [15:0] d_l;

    cahrow_ctrl control (
        .CLK   (CLK),
        .RST_N (RST_N),
        .CE    (CE),
        .WE    (WE),
        .A     (A),
        .D     (D),
        .a_q   (a_q),
        .rd_q  (rd_q),
        .wr_q  (wr_q),
        .wr_l  (wr_l),
        .d_l   (d_l)
    );

    // ==========================================================================
    // Word-line enables
    // ==========================================================================
    logic rden, wren;

    assign rden = !CLK && rd_q && RST_N;
    assign wren = !CLK && wr_q && wr_l && RST_N;

    // ==========================================================================
    // Storage
    // ==========================================================================
    // The write word line stays high through the low phase, so the word follows
    // d_l until it falls.
    logic [15:0] memory [16];

    always_latch
        if (wren)
            memory[a_q] <= d_l;

    // ==========================================================================
    // Output latches
    // ==========================================================================
    // A read that has not reached Q by the rising edge leaves Q unknown, because
    // the latches close with the read enable. A reset clears Q and ends a read.
    // rwl is the selected read word line at its driver, for testbenches.
    int   read_id = 0;
    logic pending = 1'b0;
    logic rwl     = 1'b0;

    task automatic clear();
        if (RST_N !== 1'b1) begin
            read_id = read_id + 1;
            pending = 1'b0;
            rwl = 1'b0;
            Q <= (RST_N === 1'b0) ? '0 : 'x;
        end
    endtask

    initial begin
        Q = 'x;
        #0 clear();
    end

    always @(RST_N)
        clear();

    always @(posedge rden) begin : read
        int          id;
        logic [15:0] word;

        read_id = read_id + 1;
        id = read_id;
        pending = 1'b1;
        word = memory[a_q];
        #(T_RWL_NS);
        if (id == read_id)
            rwl = 1'b1;
        if (!NO_TRIP) begin
            #(T_FALL_NS);
            if (id == read_id) begin
                Q <= DATA_LATE ? '0 : word;
                pending = DATA_LATE;
            end
            #(T_RISE_NS - T_FALL_NS);
            if (id == read_id && DATA_LATE) begin
                pending = 1'b0;
                Q <= word;
            end
        end
    end

    // A read still waiting on its delays is ended here, so that it cannot
    // hold the read process past the next rising read enable.
    always @(negedge rden) begin
        disable read;
        rwl = 1'b0;
        if (pending && RST_N) begin
            read_id = read_id + 1;
            pending = 1'b0;
            Q <= 'x;
        end
    end

endmodule
