`timescale 1ns/1ps

module sequencer_reset_tb;

    localparam int TICK_NS = 10000;
    localparam int HALF_NS = TICK_NS / 2;
    localparam int FIRST_RISE_NS = 5000;
    localparam int RESET_NS = 17000;       // in the high half of a clock period
    localparam int RELEASE_NS = 37000;
    localparam int CHECKED_NS = 25000;     // the first rising edge in reset
    localparam int START_NS = 65000;       // the third rising edge after release
    localparam int FRAMES = 3;
    localparam int SHOWN = 50;

    // No initial values, so the sequencer starts from an unknown state.
    logic clk, por_n, rst_n, vdd_ok, bal_en, up, dn;
    logic en, keep, rst, cmp, smp, ph1, ph2, inj;

    sequencer dut (.*);

    int checks = 0;
    int unknowns = 0;

    function automatic int at(int frame, int tick, int offset);
        return START_NS + (frame * 100 + tick) * TICK_NS + offset;
    endfunction

    task automatic advance_to(int time_ns);
        #(time_ns - $time);
    endtask

    task automatic check(string where);
        logic [7:0] seen;
        int found;
        seen = {en, keep, rst, cmp, smp, ph1, ph2, inj};
        found = 0;
        for (int index = 7; index >= 0; index--) begin
            checks++;
            if ($isunknown(seen[index])) found++;
        end
        if (found > 0 && unknowns < SHOWN)
            $display("FAIL %0d ns: %s {en keep rst cmp smp ph1 ph2 inj} = %b", $time, where, seen);
        unknowns += found;
    endtask

    // CLOCK AND RESET
    // The clock is X up to its first rising edge.
    initial begin
        #(FIRST_RISE_NS);
        forever begin
            clk = 1'b1;
            #(HALF_NS) clk = 1'b0;
            #(HALF_NS);
        end
    end

    initial begin
        #(RESET_NS) por_n = 1'b0;
        #(RELEASE_NS - RESET_NS) por_n = 1'b1;
    end

    // rst_n and vdd_ok are unknown in power-up reset until they are driven.
    // rst_n's low pulse in frame 1 ends in tick 97, so frame 2 starts on time.
    initial begin
        advance_to(RESET_NS + TICK_NS);
        rst_n = 1'b1;
        vdd_ok = 1'b1;
        advance_to(at(1, 40, TICK_NS / 4));
        rst_n = 1'b0;
        advance_to(at(1, 97, TICK_NS / 4));
        rst_n = 1'b1;
    end

    // INPUTS
    // The comparator outputs are only valid around the decision, and a
    // mid-rail level reaches the sequencer as X. The inputs are therefore
    // driven from mid-tick 2 to mid-tick 3 only, and X everywhere else,
    // bal_en included.
    logic [2:0] decisions [FRAMES] = '{3'b101, 3'b011, 3'b110};   // {up, dn, bal_en}

    initial begin
        for (int frame = 0; frame < FRAMES; frame++) begin
            advance_to(at(frame, 2, HALF_NS));
            {up, dn, bal_en} <= decisions[frame];
            advance_to(at(frame, 3, HALF_NS));
            {up, dn, bal_en} <= 3'bxxx;
        end
    end

    // CHECKS
    // Every output, from 1 ns after reset, then just after and just before
    // both clock edges of every tick.
    int offsets [4] = '{1, HALF_NS - 10, HALF_NS + 1, TICK_NS - 10};

    initial begin
        advance_to(RESET_NS + 1);
        check("in reset");

        for (int rise = CHECKED_NS; rise < at(FRAMES, 0, 0); rise += TICK_NS) begin
            foreach (offsets[point]) begin
                advance_to(rise + offsets[point]);
                check(rise < START_NS ? "before tick 0" : "after reset");
            end
        end

        $display("summary sequencer_reset_tb checks %0d unknown_outputs %0d", checks, unknowns);
        $finish;
    end

endmodule
