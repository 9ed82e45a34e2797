// Frame sequencer of the stimulator: 100 ticks of the 100 kHz clock per 1 ms frame.
`timescale 1ns/1ps

module sequencer (
    input  logic clk,
    input  logic rst_n,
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

    // FRAME COUNTER
    logic [6:0] tick;
    logic [6:0] tick_next;

    assign tick_next = (tick == 7'(FRAME_TICKS - 1)) ? 7'd0 : tick + 7'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) tick <= 7'(FRAME_TICKS - 1);
        else        tick <= tick_next;
    end

    // REGISTERED PHASE OUTPUTS
    logic rst_set;     // high for the whole of tick 0
    logic rst_clear;   // set at the falling edge in mid-tick 0
    logic ph1_q, ph2_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en      <= 1'b0;
            keep    <= 1'b0;
            rst_set <= 1'b0;
            cmp     <= 1'b0;
            smp     <= 1'b0;
            ph1_q   <= 1'b0;
            ph2_q   <= 1'b0;
        end else begin
            en      <= (tick_next <= 7'd2);
            keep    <= (tick_next <= 7'd2) || (tick_next >= 7'd16);
            rst_set <= (tick_next == 7'd0);
            cmp     <= (tick_next == 7'd1) || (tick_next == 7'd2);
            smp     <= (tick_next == 7'd1);
            ph1_q   <= (tick_next >= 7'd4) && (tick_next <= 7'd8);
            ph2_q   <= (tick_next >= 7'd10) && (tick_next <= 7'd14);
        end
    end

    // The CDS reset opens half a tick before cmp rises, so the top plates are
    // released before a bottom plate moves.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) rst_clear <= 1'b0;
        else        rst_clear <= (tick == 7'd0);
    end

    assign rst = rst_set & ~rst_clear;

    // DECISION SYNCHRONISER
    // The comparator outputs are asynchronous to the clock; two flops, loaded
    // only at the end of ticks 2 and 3, hold the decision for the whole frame.
    // bal_en goes through the same flops, so a change of it takes effect on
    // the next whole frame and never cuts an injection short.
    logic up_meta, dn_meta, bal_meta;
    logic up_q, dn_q, bal_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            up_meta  <= 1'b0;
            dn_meta  <= 1'b0;
            bal_meta <= 1'b0;
            up_q     <= 1'b0;
            dn_q     <= 1'b0;
            bal_q    <= 1'b0;
        end else begin
            if (tick == 7'd2) begin
                up_meta  <= up;
                dn_meta  <= dn;
                bal_meta <= bal_en;
            end
            if (tick == 7'd3) begin
                up_q  <= up_meta;
                dn_q  <= dn_meta;
                bal_q <= bal_meta;
            end
        end
    end

    // BALANCE INJECTION
    assign ph1 = ph1_q;
    assign ph2 = ph2_q;
    assign inj = bal_q & ((ph1_q & up_q & ~dn_q) | (ph2_q & dn_q & ~up_q));

endmodule
