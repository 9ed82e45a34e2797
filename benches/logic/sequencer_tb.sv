`timescale 1ns/1ps

module sequencer_tb;

    localparam int TICK_NS = 10000;
    localparam int HALF_NS = TICK_NS / 2;
    localparam int FIRST_RISE_NS = 5000;   // as in the clock vectors of the decks
    localparam int RELEASE_EDGES = 3;      // from a release to the edge that starts tick 0
    localparam int START_NS = FIRST_RISE_NS + (RELEASE_EDGES - 1) * TICK_NS;
    localparam int FRAMES = 13;            // frames of the decision stimulus
    localparam int PHASE_NS = 5 * TICK_NS;
    localparam int SHOWN = 50;             // failure lines printed

    localparam int NONE = 0;
    localparam int PHASE1 = 1;
    localparam int PHASE2 = 2;

    logic clk = 1'b0;
    logic por_n, rst_n, vdd_ok, bal_en, up, dn;
    logic en, keep, rst, cmp, smp, ph1, ph2, inj;

    sequencer dut (.*);

    int checks = 0;
    int failures = 0;
    bit done = 0;
    bit phase1_open = 0;     // phase 1 seen, its phase 2 not yet

    function automatic int at(int frame, int tick, int offset);
        return START_NS + (frame * 100 + tick) * TICK_NS + offset;
    endfunction

    task automatic advance_to(int time_ns);
        #(time_ns - $time);
    endtask

    task automatic fail(string message);
        failures++;
        if (failures <= SHOWN) $display("FAIL %0d ns: %s", $time, message);
    endtask

    // CLOCK
    int edges = 0;   // rising edges so far

    initial begin
        #(FIRST_RISE_NS);
        forever begin
            clk = 1'b1;
            #(HALF_NS) clk = 1'b0;
            #(HALF_NS);
        end
    end

    always @(posedge clk) edges++;

    // REFERENCE MODEL
    // The frame table with the synchroniser delays that the datasheet gives:
    // the counter acts on rst_n and vdd_ok as sampled two rising edges earlier, leaves
    // power-up reset once por_n has been sampled high at two edges, and takes
    // the decision sampled at the edge that ends tick 2. It samples at the
    // rising edge before any nonblocking update, as the flops do, so the
    // stimulus drives every input that changes at an edge nonblocking.
    bit model_started;        // outputs all low until the first counted edge
    int model_tick;
    bit model_stopped;        // waiting at tick 99 on the controller reset
    bit model_restart;        // the last tick 0 ended a stop
    bit model_first;          // the last tick 0 was the first after power-up
    logic [2:0] model_decision;                  // {up, dn, bal_en}
    logic por_sample [2];                        // at the last two edges
    logic rst_sample [2];

    task automatic model_reset();
        model_started = 0;
        model_tick = 99;
        model_stopped = 0;
        model_decision = 3'b000;
        por_sample = '{1'b0, 1'b0};
        rst_sample = '{1'b1, 1'b1};
    endtask

    initial model_reset();

    always @(negedge por_n) model_reset();

    always @(posedge clk) begin
        bit counted, stop;
        counted = por_n === 1'b1 && por_sample[0] === 1'b1 && por_sample[1] === 1'b1;
        stop = rst_sample[1] !== 1'b1;
        if (counted) begin
            if (model_tick == 2) model_decision = {up, dn, bal_en};
            model_restart = 0;
            if (stop && model_tick >= 15) begin
                model_tick = 99;
                model_stopped = 1;
            end else if (model_tick == 99) begin
                model_restart = model_stopped;
                model_first = !model_started;
                model_tick = 0;
                model_stopped = 0;
            end else begin
                model_tick++;
            end
            model_started = 1;
        end
        // One element at a time: Icarus assigns an array pattern that names the
        // array itself element by element, which shifted both samples at once.
        por_sample[1] = por_sample[0];
        por_sample[0] = por_n;
        rst_sample[1] = rst_sample[0];
        rst_sample[0] = rst_n & vdd_ok;
    end

    function automatic int injection(logic [2:0] decision);
        case (decision)
            3'b101: return PHASE1;
            3'b011: return PHASE2;
            default: return NONE;
        endcase
    endfunction

    // {en, keep, rst, cmp, smp, ph1, ph2, inj} in a tick of the frame table
    function automatic logic [7:0] expected(bit second_half);
        logic [7:0] levels;
        levels = 8'b0;
        if (por_n === 1'b1 && model_started) begin
            case (model_tick)
                0: levels = second_half ? 8'b1100_0000 : 8'b1110_0000;
                1: levels = 8'b1101_1000;
                2: levels = 8'b1101_0000;
                4, 5, 6, 7, 8:
                   levels = {6'b0000_01, 1'b0, injection(model_decision) == PHASE1};
                10, 11, 12, 13, 14:
                   levels = {6'b0000_00, 1'b1, injection(model_decision) == PHASE2};
                default:
                   if (model_tick >= 16) levels = 8'b0100_0000;
            endcase
        end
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

    // STEPS OF THE STIMULUS
    task automatic wait_for_tick(int tick);
        do begin
            @(posedge clk);
            #1;
        end while (model_stopped || model_tick != tick);
    endtask

    // A release lands OFFSET ns from the second rising edge to come. Exactly at
    // the edge it is nonblocking, so that edge still sees the input low.
    task automatic release_near_edge(bit power_up, real offset);
        @(posedge clk);
        #(TICK_NS + offset);
        if (offset == 0.0) begin
            if (power_up) por_n <= 1'b1;
            else          rst_n <= 1'b1;
        end else begin
            if (power_up) por_n = 1'b1;
            else          rst_n = 1'b1;
        end
    endtask

    // STIMULUS
    // por_n starts at X, so its fall to 0 is an edge whatever the order of the
    // processes at time 0.
    real offsets_ns [7] = '{-3.0, -1.0, -0.001, 0.0, 0.001, 1.0, 3.0};
    int warned_ticks [5] = '{1, 6, 9, 12, 50};

    initial begin
        rst_n = 1'b1;
        vdd_ok = 1'b1;
        up = 1'b1;
        dn = 1'b0;
        bal_en = 1'b1;
        #100 por_n = 1'b0;
        #1900 por_n = 1'b1;

        // DECISIONS AROUND THE LOAD EDGES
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
        advance_to(at(FRAMES, 0, 1));

        // CONTROLLER RESET IN EVERY TICK
        // Low for one tick, then for 16 to 115 ticks, from a quarter into each
        // tick of the frame; the decision alternates between the phases. A
        // pulse of 16 ticks or more must always stop the frame.
        for (int tick = 0; tick < 100; tick++) begin
            for (int longer = 0; longer < 2; longer++) begin
                if (tick == 0 && !longer) wait_for_tick(0);
                {up, dn} = tick % 2 ? 2'b01 : 2'b10;
                if (tick > 0) wait_for_tick(tick);
                #(TICK_NS / 4 - 1) rst_n = 1'b0;
                #((longer ? 16 + tick : 1) * TICK_NS) rst_n = 1'b1;
                wait_for_tick(0);
                if (longer) begin
                    checks++;
                    if (!model_restart) fail("a long controller reset did not stop the frame");
                end
            end
        end

        // SUPPLY WARNING
        // vdd_ok low for one tick and for 20 ticks from sampling, phase 1, the
        // gap, phase 2 and an idle tick. It stops the frame as rst_n does.
        foreach (warned_ticks[index]) begin
            for (int longer = 0; longer < 2; longer++) begin
                wait_for_tick(warned_ticks[index]);
                #(TICK_NS / 4 - 1) vdd_ok = 1'b0;
                #((longer ? 20 : 1) * TICK_NS) vdd_ok = 1'b1;
                wait_for_tick(0);
                if (longer) begin
                    checks++;
                    if (!model_restart) fail("a long supply warning did not stop the frame");
                end
            end
        end

        // RELEASES AROUND A CLOCK EDGE
        // Each reset is asserted in idle tick 50, and por_n once more in phase 1.
        foreach (offsets_ns[index]) begin
            wait_for_tick(50);
            #(TICK_NS / 4) rst_n = 1'b0;
            repeat (3) @(posedge clk);
            release_near_edge(0, offsets_ns[index]);

            wait_for_tick(50);
            #(TICK_NS / 4) por_n = 1'b0;
            release_near_edge(1, offsets_ns[index]);
        end
        wait_for_tick(6);
        #(TICK_NS / 4) por_n = 1'b0;
        release_near_edge(1, 2.0);

        // power-up with rst_n low, which is released once the sequencer waits
        wait_for_tick(50);
        #(TICK_NS / 4) rst_n = 1'b0;
        por_n = 1'b0;
        release_near_edge(1, 2.0);
        repeat (5) @(posedge clk);
        release_near_edge(0, 2.0);

        wait_for_tick(20);
        wait_for_tick(20);
        done = 1;
    end

    // SAMPLED CHECKS
    // Each output is checked just after and just before both clock edges of
    // every tick.
    int check_offsets [4] = '{1, HALF_NS - 10, HALF_NS + 1, TICK_NS - 10};

    initial begin
        int rise;

        advance_to(1000);
        compare("in reset", expected(0));
        advance_to(FIRST_RISE_NS - 10);
        compare("before the first edge", expected(0));

        for (rise = FIRST_RISE_NS; !done; rise += TICK_NS) begin
            foreach (check_offsets[point]) begin
                advance_to(rise + check_offsets[point]);
                compare($sformatf("tick %0d +%0d ns", model_tick, check_offsets[point]),
                        expected(check_offsets[point] > HALF_NS));
            end
        end

        if (phase1_open) fail("phase 1 without its phase 2 at the end");
        if (failures > SHOWN) $display("FAIL %0d further failures not shown", failures - SHOWN);
        $display("summary sequencer_tb checks %0d failures %0d", checks, failures);
        $finish;
    end

    // The reference model against the decisions worked out by hand for the
    // first frames
    int by_hand [FRAMES] = '{PHASE1, NONE, PHASE2, NONE, PHASE1, NONE, NONE,
                             PHASE2, PHASE2, PHASE1, NONE, PHASE2, PHASE1};

    initial for (int frame = 0; frame < FRAMES; frame++) begin
        advance_to(at(frame, 3, 1));
        checks++;
        if (injection(model_decision) != by_hand[frame])
            fail($sformatf("frame %0d: the model expects injection %0d", frame,
                           injection(model_decision)));
    end

    // POWER-UP RESET AT ONCE
    always @(negedge por_n) begin
        #1;
        compare("1 ns after por_n fell", 8'b0);
    end

    // EDGES FROM A RELEASE TO TICK 0
    // Counted for the first frame after power-up and for a frame that follows
    // a stop.
    int por_release_edge = -1;
    int rst_release_edge = -1;

    always @(posedge por_n) por_release_edge = edges;
    always @(posedge rst_n) rst_release_edge = edges;
    always @(posedge vdd_ok) rst_release_edge = edges;

    always @(posedge en) if (por_n === 1'b1) begin
        #0;
        if (model_first) begin
            checks++;
            if (edges - por_release_edge != RELEASE_EDGES)
                fail($sformatf("tick 0 at edge %0d after the release of por_n",
                               edges - por_release_edge));
        end else if (model_restart) begin
            checks++;
            if (edges - rst_release_edge != RELEASE_EDGES)
                fail($sformatf("tick 0 at edge %0d after the release of rst_n",
                               edges - rst_release_edge));
        end
    end

    // CDS RESET BEFORE THE COMPARATOR
    int clock_fall = -1;
    int rst_fall = -1;

    always @(negedge clk) clock_fall = $time;

    always @(negedge rst) if (por_n === 1'b1) begin
        checks++;
        rst_fall = $time;
        if ($time != clock_fall) fail("rst fell away from a falling clock edge");
    end

    always @(posedge cmp) if (por_n === 1'b1) begin
        checks++;
        if (rst_fall < 0)
            fail("cmp rose before rst fell");
        else if ($time - rst_fall != HALF_NS)
            fail($sformatf("cmp rose %0d ns after rst fell", $time - rst_fall));
    end

    always @(rst, cmp) if (rst === 1'b1 && cmp === 1'b1) fail("cmp high while rst high");

    // WHOLE PHASES IN PAIRS
    // Only por_n may end a phase early or leave phase 1 without phase 2.
    int ph1_rise = -1;
    int ph2_rise = -1;

    always @(posedge ph1) begin
        ph1_rise = $time;
        checks++;
        if (phase1_open) fail("phase 1 again before phase 2");
        phase1_open = 1;
    end

    always @(posedge ph2) begin
        ph2_rise = $time;
        checks++;
        if (!phase1_open) fail("phase 2 without phase 1");
        phase1_open = 0;
    end

    always @(negedge por_n) phase1_open = 0;

    always @(negedge ph1) if (por_n === 1'b1) begin
        checks++;
        if ($time - ph1_rise != PHASE_NS) fail($sformatf("phase 1 of %0d ns", $time - ph1_rise));
    end

    always @(negedge ph2) if (por_n === 1'b1) begin
        checks++;
        if ($time - ph2_rise != PHASE_NS) fail($sformatf("phase 2 of %0d ns", $time - ph2_rise));
    end

    // INJECTION EDGES
    // Every change of inj must fall on an edge of the phase that it belongs
    // to. The check waits 1 ns, so that inj and the phases have all settled.
    int phase_rise = -1;
    int phase_fall = -1;
    int inj_rise = -1;

    always @(posedge ph1, posedge ph2) phase_rise = $time;
    always @(negedge ph1, negedge ph2) phase_fall = $time;

    always @(inj) if (por_n === 1'b1) begin
        #1;
        checks++;
        if (inj === 1'b1) begin
            inj_rise = $time - 1;
            if (phase_rise != inj_rise || !(ph1 || ph2))
                fail($sformatf("inj rose at %0d ns, the last phase at %0d ns", inj_rise,
                               phase_rise));
        end else if (phase_fall != $time - 1 || inj_rise != phase_rise) begin
            fail($sformatf("inj from %0d ns to %0d ns, phase from %0d ns to %0d ns",
                           inj_rise, $time - 1, phase_rise, phase_fall));
        end
    end

endmodule
