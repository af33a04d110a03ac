// Sequencer testbench

`timescale 1ps / 1ps

module sequencer_tb;

    localparam longint Period    = 1_000_000;
    localparam longint FirstEdge = Period / 2;
    localparam int     ClampEdge = 14;
    localparam int     ReadyEdge = 28;
    localparam int     MaxReports = 30;

    // A release this close before a rising edge, or on it, may lose that
    // edge to the synchroniser, so both outputs may come one edge late.
    localparam longint Window = 1_000;

    // Stop a runaway bench by simulated time, far past the planned trials.
    localparam longint Watchdog = 64'd200_000 * Period;

    logic clk = 1'b0;
    logic pd = 1'b0;
    wire  clamp;
    wire  ready;

    sequencer dut (
        .clk  (clk),
        .pd   (pd),
        .clamp(clamp),
        .ready(ready)
    );

    integer seed = 1;
    int     failures = 0;
    int     trials = 0;
    int     fullRuns = 0;
    int     lateRuns = 0;
    int     sectionStart = 0;

    bit     armed = 1'b0;
    bit     gateArmed = 1'b0;
    longint pdRiseTime = 0;

    bit     tracking = 1'b0;
    bit     pending = 1'b0;
    string  trialLabel;
    longint releaseTime;
    longint assertAt;
    longint trackUntil;
    int     clampFalls;
    int     clampOthers;
    int     readyRises;
    int     readyOthers;
    longint clampFallTime;
    longint readyRiseTime;

    logic [31:0] heldCount;
    bit     heldCountValid = 1'b0;

    // Run the bench clock
    always #(Period / 2) clk = ~clk;

    // Report a failure
    task automatic fail(input string message);
        failures++;
        if (failures <= MaxReports) $display("FAIL at %0d ps: %s", $time, message);
        if (failures == MaxReports) $display("sequencer_tb: further failures are counted, not printed");
    endtask

    // Count rising edges from time a to time b, both included
    function automatic longint edgesBetween(input longint a, input longint b);
        longint first;
        longint last;
        first = (a - FirstEdge + Period - 1) / Period;
        last  = (b - FirstEdge) / Period;
        return last - first + 1;
    endfunction

    function automatic longint firstEdgeFrom(input longint t);
        return FirstEdge + ((t - FirstEdge + Period - 1) / Period) * Period;
    endfunction

    function automatic bit onEdge(input longint t);
        return (t - FirstEdge) % Period == 0;
    endfunction

    function automatic longint phaseOf(input longint t);
        return (t - FirstEdge) % Period;
    endfunction

    // Draw a number from low to high
    function automatic longint draw(input longint low, input longint high);
        longint span;
        longint value;
        span = high - low + 1;
        value = {$random(seed), $random(seed)};
        if (value < 0) value = -value;
        return low + value % span;
    endfunction

    // Draw a pulse length from 1 ps to 10 us, even across decades
    function automatic longint drawHold();
        longint decade;
        decade = 1;
        repeat (draw(0, 6)) decade = decade * 10;
        return draw(decade, decade * 10);
    endfunction

    // Record output changes of the trial
    always @(clamp) begin
        if (tracking && $time < trackUntil) begin
            if (clamp === 1'b0) begin
                clampFalls++;
                clampFallTime = $time;
            end else begin
                clampOthers++;
            end
        end
    end

    always @(ready) begin
        if (tracking && $time < trackUntil) begin
            if (ready === 1'b1) begin
                readyRises++;
                readyRiseTime = $time;
            end else begin
                readyOthers++;
            end
        end
    end

    // Check outputs are never unknown
    // Icarus gives $isunknown of a concatenation as 1 whatever its bits, so
    // the test uses the reduction XOR, which is x when any bit is x or z.
    always @(clamp or ready or posedge clk) begin
        if (armed && (^{clamp, ready}) === 1'bx) fail($sformatf("output unknown, clamp %b ready %b", clamp, ready));
    end

    // Check outputs hold in power-down
    always @(clamp or ready or posedge clk) begin
        if (armed && pd === 1'b1 && $time > pdRiseTime && (clamp !== 1'b1 || ready !== 1'b0)) begin
            fail($sformatf("in power-down clamp is %b and ready %b", clamp, ready));
        end
    end

    // Check the gated clock
    // An edge at the instant pd rises is a race that either order may take,
    // so only edges after that instant count as activity in power-down.
    always @(posedge dut.gated_clk) begin
        if (gateArmed) begin
            if (pd === 1'b1 && $time > pdRiseTime) fail("counter clock rose in power-down");
            else if (pd === 1'b0 && ready === 1'b1) fail("counter clock rose after ready");
        end
    end

    // Check the count between edges
    always @(negedge clk) begin
        if (gateArmed) begin
            if (pd === 1'b1 && $time > pdRiseTime && dut.count !== '0) fail($sformatf("count is %0d in power-down", dut.count));
            if (pd === 1'b0 && ready === 1'b1) begin
                if (heldCountValid && dut.count !== heldCount) fail("count moved after ready");
                heldCount = dut.count;
                heldCountValid = 1'b1;
            end else begin
                heldCountValid = 1'b0;
            end
        end
    end

    // Judge the trial that ends now
    // The trial is judged 1 ps before pd rises again, on the edges and
    // output changes before that instant. An edge on the instant itself
    // races with the judgement, so it is left to the next trial.
    task automatic evaluate();
        longint elapsed;
        longint gap;
        longint clampEdge;
        longint readyEdge;
        bit     mayLose;
        bit     matched;
        bit     late;
        bit     clampDue;
        bit     readyDue;
        bit     clampRight;
        bit     readyRight;

        elapsed = edgesBetween(releaseTime, trackUntil - 1);
        gap = firstEdgeFrom(releaseTime) - releaseTime;
        mayLose = gap <= Window;
        clampEdge = clampFalls ? edgesBetween(releaseTime, clampFallTime) : 0;
        readyEdge = readyRises ? edgesBetween(releaseTime, readyRiseTime) : 0;

        matched = 1'b0;
        for (int shift = int'(mayLose); shift >= 0; shift--) begin
            clampDue = elapsed >= ClampEdge + shift;
            readyDue = elapsed >= ReadyEdge + shift;
            clampRight = clampDue ? (clampFalls == 1 && clampEdge == ClampEdge + shift && onEdge(clampFallTime))
                                  : clampFalls == 0;
            readyRight = readyDue ? (readyRises == 1 && readyEdge == ReadyEdge + shift && onEdge(readyRiseTime))
                                  : readyRises == 0;
            if (clampRight && readyRight && clampOthers == 0 && readyOthers == 0) begin
                matched = 1'b1;
                late = shift == 1 && clampFalls == 1;
            end
        end
        if (matched && readyRises == 1) fullRuns++;
        if (matched && late) lateRuns++;

        if (!matched) begin
            fail($sformatf("%s: released at phase %0d ps, %0d edges run, clamp fell %0d times (edge %0d), ready rose %0d times (edge %0d), other changes %0d and %0d",
                           trialLabel, phaseOf(releaseTime), elapsed, clampFalls, clampEdge, readyRises, readyEdge,
                           clampOthers, readyOthers));
        end
    endtask

    // Run one wake-up
    // pd rises at assertAt, stays high for hold, and the trial then runs
    // until the given edge after the release, shifted by offset.
    task automatic wake(input string label, input longint hold, input longint stopEdge, input longint offset);
        #(assertAt - 1 - $time);
        if (pending) evaluate();
        tracking = 1'b0;
        #1;

        // Name the trial by where its pulse lands
        if (pending) begin
            label = $sformatf("%s, pd high for %0d ps from %0d ps after edge %0d of the last run",
                              label, hold, phaseOf($time), edgesBetween(releaseTime, $time));
        end else begin
            label = $sformatf("%s, pd high for %0d ps", label, hold);
        end

        // Assert pd
        pd = 1'b1;
        pdRiseTime = $time;
        #1;
        if (clamp !== 1'b1 || ready !== 1'b0) begin
            fail($sformatf("%s: 1 ps after pd rose clamp is %b and ready %b", label, clamp, ready));
        end
        armed = 1'b1;

        // Release pd
        #(hold - 1);
        pd = 1'b0;
        releaseTime = $time;
        trialLabel = label;
        clampFalls = 0;
        clampOthers = 0;
        readyRises = 0;
        readyOthers = 0;
        tracking = 1'b1;
        pending = 1'b1;
        trials++;

        // Schedule the next assertion
        assertAt = firstEdgeFrom(releaseTime) + (stopEdge - 1) * Period + offset;
        if (assertAt < releaseTime + 2) assertAt = releaseTime + 2;
        trackUntil = assertAt - 1;
    endtask

    // Pick the hold that releases pd at a phase after the rising edge
    function automatic longint holdForPhase(input longint phase, input longint least);
        longint hold;
        hold = least + ((phase - phaseOf(assertAt + least)) % Period + Period) % Period;
        return hold;
    endfunction

    task automatic section(input string name);
        $display("sequencer_tb: %s", name);
        sectionStart = failures;
    endtask

    task automatic sectionDone(input string name, input int count);
        $display("sequencer_tb: %s done, %0d trials, %0d failures", name, count, failures - sectionStart);
    endtask

    // Run the trials
    initial begin
        longint phase;
        longint hold;
        int count;
        longint holds[$];
        longint offsets[$];
        longint stops[$];

        if ($value$plusargs("seed=%d", seed)) $display("sequencer_tb: seed %0d from the command line", seed);
        else $display("sequencer_tb: seed %0d", seed);

        // Start in power-down
        assertAt = 3 * Period + Period / 4;
        wake("first release", 2 * Period, 40, Period / 3);
        gateArmed = 1'b1;

        // Release at phases across the period
        section("release phase sweep, every 10 ns of the period");
        count = 0;
        for (phase = 0; phase < Period; phase += Period / 100) begin
            hold = holdForPhase(phase, 3 * Period);
            wake($sformatf("phase %0d ps", phase), hold, 30 + draw(0, 5), draw(0, Period - 1));
            count++;
        end
        sectionDone("release phase sweep", count);

        // Release near the clock edges
        section("release near the rising and falling edges");
        count = 0;
        offsets = '{0, 1, 10, 100, 999, 1000, 1001, 10_000};
        foreach (offsets[i]) begin
            for (int side = 0; side < 4; side++) begin
                case (side)
                    0: phase = (Period - offsets[i]) % Period;
                    1: phase = offsets[i];
                    2: phase = Period / 2 - offsets[i];
                    default: phase = Period / 2 + offsets[i];
                endcase
                hold = holdForPhase(phase, 2 * Period);
                wake($sformatf("near edge, phase %0d ps", phase), hold, 30 + draw(0, 3), draw(0, Period - 1));
                count++;
            end
        end
        sectionDone("release near the edges", count);

        // Pulse lengths
        // Each trial's stop sets where the next trial's pulse lands, so the
        // three stops below place every pulse after ready, before clamp
        // and between clamp and ready in turn.
        section("pd pulses from 1 ps to 100 us, landing after ready and mid-count");
        count = 0;
        holds = '{1, 2, 10, 1_000, 10_000, 100_000, 250_000, 499_999, 500_000, 500_001,
                  999_999, 1_000_000, 1_000_001, 2_000_000, 10_000_000, 100_000_000};
        foreach (holds[i]) begin
            wake("pulse length", holds[i], draw(3, ClampEdge - 1), draw(0, Period - 1));
            wake("pulse length", holds[i], draw(ClampEdge, ReadyEdge - 1), draw(0, Period - 1));
            wake("pulse length", holds[i], 30 + draw(0, 5), draw(0, Period - 1));
            count += 3;
        end
        sectionDone("pulse lengths", count);

        // Short pulses across a rising edge
        section("pd pulses shorter than a period or a phase, across a rising edge");
        count = 0;
        holds = '{1, 1_000, 100_000, 499_999, 500_001, 999_999};
        foreach (holds[i]) begin
            stops = '{1, 2, 3, ClampEdge, ReadyEdge, 32};
            foreach (stops[j]) begin
                wake("short pulse", holds[i], stops[j], j + 1 < stops.size() ? -holds[i] / 2 : draw(0, Period - 1));
                count++;
            end
        end
        wake("short pulse", 1_000, 32, draw(0, Period - 1));
        sectionDone("short pulses", count + 1);

        // Re-assert pd at every edge of the count
        section("pd re-asserted at every edge of the count, on it and 1 ps either side");
        count = 0;
        offsets = '{-1, 0, 1, Period / 2};
        for (int stopEdge = 1; stopEdge <= ReadyEdge + 2; stopEdge++) begin
            foreach (offsets[i]) begin
                wake($sformatf("stopped at edge %0d %+0d ps", stopEdge, offsets[i]), drawHold(), stopEdge, offsets[i]);
                count++;
            end
        end
        wake("full run after the stops", drawHold(), 32, draw(0, Period - 1));
        count++;
        sectionDone("re-assertion", count);

        // Random pulses and stops
        section("random pulse lengths, phases and stops");
        count = 0;
        repeat (400) begin
            hold = drawHold();
            if (draw(0, 1)) wake($sformatf("random, pulse %0d ps, full", hold), hold, 29 + draw(0, 20), draw(0, Period - 1));
            else wake($sformatf("random, pulse %0d ps, stopped", hold), hold, draw(0, ReadyEdge + 1), draw(-Period, Period - 1));
            count++;
        end
        sectionDone("random trials", count);

        // Stay ready for a long time
        section("long stay after ready");
        wake("long stay", 5 * Period, 200, draw(0, Period - 1));
        wake("after the long stay", 5 * Period, 40, draw(0, Period - 1));
        sectionDone("long stay", 2);

        // Judge the last trial
        #(assertAt - 1 - $time);
        evaluate();
        tracking = 1'b0;

        $display("sequencer_tb: %0d trials, %0d of them reached ready", trials, fullRuns);
        $display("sequencer_tb: %0d releases on a rising edge lost it to the synchroniser", lateRuns);
        $display("sequencer_tb: %0d failures", failures);
        $finish;
    end

    initial begin
        #(Watchdog);
        fail("watchdog: the trials did not finish");
        $display("sequencer_tb: %0d failures", failures);
        $finish;
    end

endmodule
