// Frame sequencer of the stimulator: 100 ticks of the 100 kHz clock per 1 ms frame.
`timescale 1ns/1ps

module sequencer (
    input  logic clk,
    input  logic por_n,    // power-up reset, acts at once
    input  logic rst_n,    // controller reset, acts between frames
    input  logic vdd_ok,   // core rail above the supply monitor's warning level
    input  logic bal_en,
    input  logic up,
    input  logic dn,
    output logic en,
    output logic keep,
    output logic rst,
    output logic cmp,
    output logic smp,
    output logic ph1,
    output logic ph2,
    output logic inj
);

    localparam int unsigned FRAME_TICKS = 100;
    localparam logic [6:0] LAST_TICK = 7'(FRAME_TICKS - 1);
    localparam logic [6:0] FIRST_STOP_TICK = 7'd15;   // phase 2 has ended

    // POWER-UP RESET SYNCHRONISER
    // por_n clears every flop at once, and the rest of the block leaves reset
    // on the second rising edge after its release.
    logic por_meta, reset_n;

    always_ff @(posedge clk or negedge por_n) begin
        if (!por_n) begin
            por_meta <= 1'b0;
            reset_n  <= 1'b0;
        end else begin
            por_meta <= 1'b1;
            reset_n  <= por_meta;
        end
    end

    // CONTROLLER RESET SYNCHRONISER
    // Held as a stop request, so that por_n clears it like every other flop.
    // A low vdd_ok from the supply monitor stops the frames as rst_n does, so
    // that a slow sag of the core rail ends them between pulses before the
    // monitor forces every switch open.
    logic stop_meta, stop;

    always_ff @(posedge clk or negedge por_n) begin
        if (!por_n) begin
            stop_meta <= 1'b0;
            stop      <= 1'b0;
        end else begin
            stop_meta <= ~(rst_n & vdd_ok);
            stop      <= stop_meta;
        end
    end

    // FRAME COUNTER
    // A stop request takes effect only from the end of tick 15, so a frame that
    // has started always completes both phases. The counter then waits at the
    // last tick, whose outputs are those of the idle ticks.
    logic [6:0] tick;
    logic [6:0] tick_next;

    always_comb begin
        if (stop && tick >= FIRST_STOP_TICK) tick_next = LAST_TICK;
        else if (tick == LAST_TICK)          tick_next = 7'd0;
        else                                 tick_next = tick + 7'd1;
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) tick <= LAST_TICK;
        else          tick <= tick_next;
    end

    // DECISION SYNCHRONISER
    // The comparator outputs are asynchronous to the clock; two flops, loaded
    // only at the end of ticks 2 and 3, hold the decision for the whole frame.
    // bal_en goes through the same flops, so a change of it takes effect on
    // the next whole frame and never cuts an injection short.
    logic load_first, load_second;
    logic up_meta, dn_meta, bal_meta;
    logic up_q, dn_q, bal_q;
    logic up_next, dn_next, bal_next;

    assign load_first  = (tick == 7'd2);
    assign load_second = (tick == 7'd3);

    assign up_next  = load_second ? up_meta  : up_q;
    assign dn_next  = load_second ? dn_meta  : dn_q;
    assign bal_next = load_second ? bal_meta : bal_q;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            up_meta  <= 1'b0;
            dn_meta  <= 1'b0;
            bal_meta <= 1'b0;
            up_q     <= 1'b0;
            dn_q     <= 1'b0;
            bal_q    <= 1'b0;
        end else begin
            if (load_first) begin
                up_meta  <= up;
                dn_meta  <= dn;
                bal_meta <= bal_en;
            end
            up_q  <= up_next;
            dn_q  <= dn_next;
            bal_q <= bal_next;
        end
    end

    // REGISTERED OUTPUTS
    // inj is registered from the values that the phase and decision flops take
    // at the same edge, so it can only change with ph1 or ph2.
    logic rst_set;     // high for the whole of tick 0
    logic rst_clear;   // set at the falling edge in mid-tick 0
    logic ph1_next, ph2_next;

    assign ph1_next = (tick_next >= 7'd4) && (tick_next <= 7'd8);
    assign ph2_next = (tick_next >= 7'd10) && (tick_next <= 7'd14);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            en      <= 1'b0;
            keep    <= 1'b0;
            rst_set <= 1'b0;
            cmp     <= 1'b0;
            smp     <= 1'b0;
            ph1     <= 1'b0;
            ph2     <= 1'b0;
            inj     <= 1'b0;
        end else begin
            en      <= (tick_next <= 7'd2);
            keep    <= (tick_next <= 7'd2) || (tick_next >= 7'd16);
            rst_set <= (tick_next == 7'd0);
            cmp     <= (tick_next == 7'd1) || (tick_next == 7'd2);
            smp     <= (tick_next == 7'd1);
            ph1     <= ph1_next;
            ph2     <= ph2_next;
            inj     <= bal_next & ((ph1_next & up_next & ~dn_next) |
                                   (ph2_next & dn_next & ~up_next));
        end
    end

    // The CDS reset opens half a tick before cmp rises, so the top plates are
    // released before a bottom plate moves.
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) rst_clear <= 1'b0;
        else          rst_clear <= (tick == 7'd0);
    end

    assign rst = rst_set & ~rst_clear;

endmodule
