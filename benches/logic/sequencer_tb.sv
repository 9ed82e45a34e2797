`timescale 1ns/1ps

module sequencer_tb;

    localparam int TICK_NS = 10000;
    localparam int HALF_NS = TICK_NS / 2;
    localparam int FIRST_RISE_NS = 5000;   // as in the clock vectors of the decks
    localparam int FRAMES = 13;
    localparam int SHOWN = 50;             // failure lines printed

    localparam int NONE = 0;
    localparam int PHASE1 = 1;
    localparam int PHASE2 = 2;

    logic clk = 1'b0;
    logic rst_n, bal_en, up, dn;
    logic en, keep, rst, cmp, smp, ph1, ph2, inj;

    sequencer dut (.*);

    int checks = 0;
    int failures = 0;

    function automatic int at(int frame, int tick, int offset);
        return FIRST_RISE_NS + (frame * 100 + tick) * TICK_NS + offset;
    endfunction

    task automatic advance_to(int time_ns);
        #(time_ns - $time);
    endtask

    task automatic fail(string message);
        failures++;
        if (failures <= SHOWN) $display("FAIL %0d ns: %s", $time, message);
    endtask

    // CLOCK AND RESET
    initial begin
        #(FIRST_RISE_NS);
        forever begin
            clk = 1'b1;
            #(HALF_NS) clk = 1'b0;
            #(HALF_NS);
        end
    end

    // rst_n starts at X, so its fall to 0 is an edge whatever the order of the
    // processes at time 0.
    initial begin
        #100 rst_n = 1'b0;
        #1900 rst_n = 1'b1;
    end

    // REFERENCE MODEL
    // The injection that each frame must show, from the inputs of the stimulus
    // below at the rising edge that ends tick 2. An input changed at that edge
    // is driven with a nonblocking assignment, so the edge takes the old value.
    int injection [FRAMES] = '{PHASE1, NONE, PHASE2, NONE, PHASE1, NONE, NONE,
                               PHASE2, PHASE2, PHASE1, NONE, PHASE2, PHASE1};

    // {en, keep, rst, cmp, smp, ph1, ph2, inj} in a tick of the frame table
    function automatic logic [7:0] expected(int frame, int tick, bit second_half);
        logic [7:0] levels;
        levels = 8'b0;
        case (tick)
            0: levels = second_half ? 8'b1100_0000 : 8'b1110_0000;
            1: levels = 8'b1101_1000;
            2: levels = 8'b1101_0000;
            4, 5, 6, 7, 8:
               levels = {6'b0000_01, 1'b0, injection[frame] == PHASE1};
            10, 11, 12, 13, 14:
               levels = {6'b0000_00, 1'b1, injection[frame] == PHASE2};
            default:
               if (tick >= 16) levels = 8'b0100_0000;
        endcase
        return levels;
    endfunction

    function automatic string name(int index);
        case (index)
            7: return "en";
            6: return "keep";
            5: return "rst";
            4: return "cmp";
            3: return "smp";
            2: return "ph1";
            1: return "ph2";
            default: return "inj";
        endcase
    endfunction

    task automatic compare(string where, logic [7:0] wanted);
        logic [7:0] seen;
        seen = {en, keep, rst, cmp, smp, ph1, ph2, inj};
        for (int index = 7; index >= 0; index--) begin
            checks++;
            if (seen[index] !== wanted[index])
                fail($sformatf("%s %s expected %b seen %b", where, name(index),
                               wanted[index], seen[index]));
        end
    endtask

    // STIMULUS
    initial begin
        up = 1'b1;
        dn = 1'b0;
        bal_en = 1'b1;

        // frame 0: up falls just before the second flop loads; dn pulses in ticks 5 to 7
        advance_to(at(0, 3, 9999)); up <= 1'b0;
        advance_to(at(0, 5, 2000)); dn <= 1'b1;
        advance_to(at(0, 7, 0)); dn <= 1'b0;

        // frame 1: dn rises at the edge that ends tick 2
        advance_to(at(1, 3, 0)); dn <= 1'b1;

        // frame 2: up rises just after that edge
        advance_to(at(2, 3, 1)); up <= 1'b1;

        // frame 3: both high; dn falls at the edge that ends tick 3
        advance_to(at(3, 4, 0)); dn <= 1'b0;

        // frame 4: bal_en falls in phase 1
        advance_to(at(4, 6, 2500)); bal_en <= 1'b0;

        // frame 5: decision changes in tick 1 with bal_en low; bal_en rises in phase 2
        advance_to(at(5, 1, 0)); up <= 1'b0; dn <= 1'b1;
        advance_to(at(5, 12, 0)); bal_en <= 1'b1;

        // frame 6: bal_en falls just before the first flop loads, and rises just after
        advance_to(at(6, 2, 9999)); bal_en <= 1'b0;
        advance_to(at(6, 3, 1)); bal_en <= 1'b1;

        // frame 7: bal_en falls at the edge that ends tick 2
        advance_to(at(7, 3, 0)); bal_en <= 1'b0;

        // frame 8: bal_en rises in mid-tick 2
        advance_to(at(8, 2, 5000)); bal_en <= 1'b1;

        // frame 9: decision changes just before the first flop loads; up falls just after tick 3
        advance_to(at(9, 2, 9999)); up <= 1'b1; dn <= 1'b0;
        advance_to(at(9, 4, 1)); up <= 1'b0;

        // frame 10: dn rises just before the second flop loads
        advance_to(at(10, 3, 9999)); dn <= 1'b1;

        // frame 11: bal_en low from just after the load to tick 99; dn falls in phase 2
        advance_to(at(11, 3, 1)); bal_en <= 1'b0;
        advance_to(at(11, 11, 0)); dn <= 1'b0;
        advance_to(at(11, 99, 0)); bal_en <= 1'b1;

        // frame 12: up rises in mid-tick 0
        advance_to(at(12, 0, 5000)); up <= 1'b1;
    end

    // SAMPLED CHECKS
    // Each output is checked just after and just before both clock edges of
    // every tick.
    int offsets [4] = '{1, HALF_NS - 10, HALF_NS + 1, TICK_NS - 10};

    initial begin
        int frame, tick;

        advance_to(1000);
        compare("in reset", 8'b0);
        advance_to(FIRST_RISE_NS - 10);
        compare("before the first edge", 8'b0);

        for (int index = 0; index < FRAMES * 100; index++) begin
            frame = index / 100;
            tick = index % 100;
            foreach (offsets[point]) begin
                advance_to(at(frame, tick, offsets[point]));
                compare($sformatf("frame %0d tick %0d +%0d ns", frame, tick, offsets[point]),
                        expected(frame, tick, offsets[point] > HALF_NS));
            end
        end

        if (failures > SHOWN) $display("FAIL %0d further failures not shown", failures - SHOWN);
        $display("summary sequencer_tb checks %0d failures %0d", checks, failures);
        $finish;
    end

    // CDS RESET BEFORE THE COMPARATOR
    int clock_fall = -1;
    int rst_fall = -1;

    always @(negedge clk) clock_fall = $time;

    always @(negedge rst) if (rst_n === 1'b1) begin
        checks++;
        rst_fall = $time;
        if ($time != clock_fall) fail("rst fell away from a falling clock edge");
    end

    always @(posedge cmp) if (rst_n === 1'b1) begin
        checks++;
        if (rst_fall < 0)
            fail("cmp rose before rst fell");
        else if ($time - rst_fall != HALF_NS)
            fail($sformatf("cmp rose %0d ns after rst fell", $time - rst_fall));
    end

    always @(rst, cmp) if (rst === 1'b1 && cmp === 1'b1) fail("cmp high while rst high");

    // WHOLE INJECTIONS
    // An injection must start and end with a phase. The check waits 1 ns, so
    // that inj and the phase have both settled.
    int inj_rise = -1;
    int phase_rise = -1;
    int phase_fall = -1;

    always @(posedge ph1, posedge ph2) phase_rise = $time;
    always @(negedge ph1, negedge ph2) phase_fall = $time;
    always @(posedge inj) inj_rise = $time;

    always @(negedge inj) if (rst_n === 1'b1 && inj_rise >= 0) begin
        #1;
        checks++;
        if (inj_rise != phase_rise || $time - 1 != phase_fall)
            fail($sformatf("inj from %0d ns to %0d ns, phase from %0d ns to %0d ns",
                           inj_rise, $time - 1, phase_rise, phase_fall));
    end

endmodule
