// ------------------------------------------------------------------------------
// cahrow_ctrl.sv   Input registers and write latches
// ------------------------------------------------------------------------------

module cahrow_ctrl (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        CE,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [3:0]  a_q,
    output logic        rd_q,
    output logic        wr_q,
    output logic        wr_l,
    output logic [15:0] d_l
);

    logic        write;
    logic        data_clock;
    logic        data_open;
    logic        data_kept;
    logic [15:0] d_q;

    assign write = CE & WE;

    // Access registers
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) begin
            rd_q <= 1'b0;
            wr_q <= 1'b0;
        end else begin
            rd_q <= CE & !WE;
            wr_q <= write;
        end

    // Address registers
    // No reset, so the decode holds while a word line is still high.
    always_ff @(posedge CLK)
        a_q <= A;

    // Data registers
    sg13g2_lgcp_1 data_gate (
        .CLK  (CLK),
        .GATE (write),
        .GCLK (data_clock)
    );

    always_ff @(posedge data_clock)
        d_q <= D;

    // Write enable latch
    always_latch
        if (!RST_N)
            wr_l <= 1'b0;
        else if (!CLK)
            wr_l <= wr_q;

    // Data latches
    // The enable is glitch-free because CLK closes it at the rising edge before
    // wr_q can change, and wr_q is stable at the falling edge. The reset leaves
    // no latch unknown before the first write. It clears the data only once
    // wr_l has fallen, so that a reset late in a write releases the write
    // drivers before their data move under the still-high word line.
    assign data_open = !CLK && wr_q;
    assign data_kept = RST_N || wr_l;

    always_latch
        if (!data_kept)
            d_l <= '0;
        else if (data_open)
            d_l <= d_q;

endmodule
