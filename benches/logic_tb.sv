// ------------------------------------------------------------------------------
// logic_tb.sv   Self-checking testbench of the macro model
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

module logic_tb;

    localparam real PERIOD = 20.0;   // ns, bench clock
    localparam real SHORT  = 14.0;   // ns, shortest bench clock
    localparam real SETUP  = 3.0;    // ns, inputs ahead of the rising edge
    localparam real STROBE = 1.0;    // ns, Q strobe ahead of the rising edge
    localparam real SETTLE = 1.0;    // ns, Q check after the rising edge
    localparam real HOLD   = 2.0;    // ns, inputs scrambled after the rising edge

    localparam int  RANDOM_CYCLES = 1000;
    localparam int  SHORT_CYCLES  = 300;
    localparam real STANDBY       = 1000.0;   // ns, clock stopped low
    localparam int  STANDBY_STEPS = 10;

    typedef enum {IDLE, READ, WRITE} cycle_t;

    logic        CLK   = 1'b0;
    logic        RST_N = 1'b0;
    logic        CE    = 1'b0;
    logic        WE    = 1'b0;
    logic [3:0]  A     = 4'd0;
    logic [15:0] D     = 16'd0;
    logic [15:0] Q;

    cahrow_model macro (.*);

    // ==========================================================================
    // Reference
    // ==========================================================================
    logic [15:0] memory [16];   // unknown until written
    logic [15:0] held = '0;
    cycle_t      op = IDLE;
    logic [3:0]  op_address;
    logic [15:0] op_data;
    real         edge_time = 0.0;

    int checks   = 0;
    int failures = 0;
    int skipped  = 0;
    int seed     = 20;

    // ==========================================================================
    // Checks
    // ==========================================================================
    // A reference word that is unknown is neither checked nor counted.
    task automatic check(input string what, input logic [15:0] wanted);
        if ($isunknown(wanted)) begin
            skipped++;
            return;
        end
        checks++;
        if (Q !== wanted) begin
            failures++;
            $display("logic_tb: FAIL %.3f ns %s: Q %h, expected %h", $realtime, what, Q, wanted);
        end
    endtask

    task automatic check_low(input string what, input logic value);
        checks++;
        if (value !== 1'b0) begin
            failures++;
            $display("logic_tb: FAIL %.3f ns %s: %b, expected 0", $realtime, what, value);
        end
    endtask

    // ==========================================================================
    // Stimulus
    // ==========================================================================
    function automatic logic [31:0] random();
        return $urandom(seed);
    endfunction

    // Waits until a time after the last rising edge
    task automatic at(input real offset);
        #(edge_time + offset - $realtime);
    endtask

    // Random inputs once the registers have taken theirs, so that anything
    // that reads a pin after the rising edge gets a wrong value.
    task automatic scramble();
        logic [31:0] bits;
        bits = random();
        {CE, WE, A, D} = bits[21:0];
    endtask

    task automatic strobe();
        if (op == READ) begin
            held = memory[op_address];
            check($sformatf("read of word %0d", op_address), held);
        end else
            check("Q held", held);
    endtask

    task automatic capture();
        op = IDLE;
        if (RST_N && CE && WE)
            op = WRITE;
        else if (RST_N && CE)
            op = READ;
        op_address = A;
        op_data = D;
    endtask

    // The write word line has been high since the falling edge when RST_N
    // takes it down, and the write drivers release one or two gates later, so
    // the word being written may keep either value. It is left unknown, and
    // not checked until it is written again.
    task automatic reset_on();
        RST_N = 1'b0;
        if (op == WRITE && !CLK)
            memory[op_address] = 'x;
        op = IDLE;
        held = '0;
        #0.5 check("Q cleared by reset", held);
    endtask

    task automatic reset_off();
        RST_N = 1'b1;
        #0.5 check("Q cleared after reset", held);
    endtask

    // One cycle from SETUP before its rising edge to SETUP before the next.
    // A reset pulse from reset_from to reset_to after the rising edge lies
    // within one phase, and a negative reset_from means none.
    task automatic cycle(input logic ce, input logic we, input logic [3:0] address,
                         input logic [15:0] data, input real period = PERIOD,
                         input real reset_from = -1.0, input real reset_to = -1.0);
        real half;
        half = period / 2.0;

        // Inputs and the previous strobe
        {CE, WE, A, D} = {ce, we, address, data};
        #(SETUP - STROBE);
        strobe();
        #STROBE;

        // High phase
        CLK = 1'b1;
        edge_time = $realtime;
        capture();
        at(SETTLE);
        check("Q held after the rising edge", held);
        at(HOLD);
        scramble();
        if (reset_from >= 0.0 && reset_from < half) begin
            at(reset_from);
            reset_on();
            at(reset_to);
            reset_off();
        end

        // Low phase
        at(half);
        CLK = 1'b0;
        if (op == WRITE)
            memory[op_address] = op_data;
        if (reset_from >= half) begin
            at(reset_from);
            reset_on();
            at(reset_to);
            reset_off();
        end
        at(period - SETUP);
    endtask

    task automatic write(input logic [3:0] address, input logic [15:0] data,
                         input real reset_from = -1.0, input real reset_to = -1.0);
        cycle(1'b1, 1'b1, address, data, PERIOD, reset_from, reset_to);
    endtask

    task automatic read(input logic [3:0] address,
                        input real reset_from = -1.0, input real reset_to = -1.0);
        cycle(1'b1, 1'b0, address, random(), PERIOD, reset_from, reset_to);
    endtask

    task automatic idle();
        logic [31:0] bits;
        bits = random();
        cycle(1'b0, bits[20], bits[19:16], bits[15:0]);
    endtask

    task automatic read_all();
        for (int word = 0; word < 16; word++)
            read(word);
    endtask

    // Every word gets its own value, so that a wrong address shows in a read
    function automatic logic [15:0] own(input logic [3:0] address);
        return {address, ~address, address ^ 4'h5, ~(address ^ 4'ha)};
    endfunction

    // RST_N low over whole cycles with the clock running and random inputs
    task automatic reset_cycles(input int count);
        logic [31:0] bits;
        reset_on();
        repeat (count) begin
            bits = random();
            cycle(bits[21], bits[20], bits[19:16], bits[15:0]);
        end
        reset_off();
    endtask

    // Clock stopped low. No word line may rise, the write bitlines must stay
    // balanced and Q must hold while the inputs move.
    task automatic standby(input real duration);
        repeat (STANDBY_STEPS) begin
            #(duration / STANDBY_STEPS);
            scramble();
            #1;
            check("Q held with the clock stopped", held);
            check_low("write enable latch with the clock stopped", macro.control.wr_l);
            check_low("read word-line enable with the clock stopped", macro.rden);
            check_low("write word-line enable with the clock stopped", macro.wren);
        end
    endtask

    task automatic random_cycle(input real period, input bit with_reset);
        logic [31:0] bits;
        logic [31:0] draw;
        real         from;
        bits = random();
        draw = random();
        from = -1.0;

        // One cycle in 40 carries a reset pulse: in the high phase, early in
        // the low phase while a read is pending, or late in the low phase.
        if (with_reset && draw % 40 == 0)
            case (draw / 40 % 3)
                0: from = 3.0;
                1: from = period / 2.0 + 1.0;
                2: from = period / 2.0 + 3.0;
            endcase
        cycle(bits[21] | bits[22], bits[20], bits[19:16], bits[15:0], period, from, from + 3.0);
    endtask

    // ==========================================================================
    // Sequence
    // ==========================================================================
    initial begin
        #(PERIOD - SETUP);
        check("Q cleared by reset", held);

        // Reset with the clock running
        reset_cycles(3);

        // Every word written and read back
        for (int word = 0; word < 16; word++)
            write(word, own(word));
        read_all();

        // Back-to-back writes, same word and another
        write(3, 16'h1234);
        write(3, 16'hedcb);
        read(3);
        write(4, 16'hffff);
        write(11, 16'h0000);
        read(4);
        read(11);

        // Back-to-back reads, same word and another
        read(7);
        read(7);
        read(8);
        read(7);

        // Read after write of the same word, and writes between reads
        write(9, 16'h5555);
        read(9);
        write(9, 16'haaaa);
        read(9);
        read(2);
        write(13, 16'h8001);
        read(2);
        read(13);

        // Idle cycles with WE low and high hold Q
        cycle(1'b0, 1'b0, 4'd13, 16'h0000);
        cycle(1'b0, 1'b1, 4'd13, 16'hffff);
        idle();
        read(13);

        // Reset in the high phase of a write: no word line rises, the word keeps its value
        write(5, 16'h0f0f, 3.0, 6.0);
        idle();
        read_all();

        // Reset in the low phase of a write: the word being written is unknown
        write(6, 16'hf0f0, 13.0, 16.0);
        idle();
        read_all();
        write(6, 16'h3c3c);
        read(6);

        // Reset in the high phase of a read: no read, Q stays cleared
        read(12);
        read(7, 3.0, 6.0);
        idle();
        read(7);

        // Reset in the low phase of a read, before and after Q has changed
        read(14, 11.0, 14.0);
        idle();
        read(15, 13.0, 16.0);
        idle();
        read(14);

        // Reset over whole cycles after a write, with the clock running
        write(1, 16'hc3a5);
        idle();
        reset_cycles(4);
        read_all();

        // Standby: one idle cycle after the last write, clock stopped low
        read(0);
        write(10, 16'h7e81);
        idle();
        standby(STANDBY);
        read_all();

        // Random cycles with reset pulses, then at the shortest clock
        repeat (RANDOM_CYCLES)
            random_cycle(PERIOD, 1'b1);
        repeat (SHORT_CYCLES)
            random_cycle(SHORT, 1'b0);

        // Refresh any word a reset left unknown, then read everything
        for (int word = 0; word < 16; word++)
            if ($isunknown(memory[word]))
                write(word, own(word));
        read_all();
        idle();
        #(SETUP - STROBE);
        strobe();

        $display("logic_tb: %0d checks of an unknown word skipped", skipped);
        $display("logic_tb: checks %0d failures %0d", checks, failures);
        $finish;
    end

endmodule
