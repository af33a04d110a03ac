// Sequencer reset test

`timescale 1ps / 1ps

module reset_tb;

    localparam longint Period   = 1_000_000;
    localparam longint Start    = 100;
    localparam longint PdRise   = 1_000;
    localparam longint Switch   = 50 * Period;
    localparam longint Finish   = 100 * Period;
    localparam longint Strobe   = 10_000;
    localparam int     Cases    = 6;
    localparam int     MaxReports = 30;

    // Leave pd and the clocks unknown at first, so that no input can give a
    // register a value before the registers are checked.
    logic             pd;
    logic [Cases-1:0] clocks;
    wire  [Cases-1:0] clamps;
    wire  [Cases-1:0] readies;

    int failures = 0;
    int caseFailures[Cases];
    int samples[Cases];

    function automatic string caseName(input int index);
        case (index)
            0: return "clock stopped low";
            1: return "clock stopped high";
            2: return "clock running, low as pd rises";
            3: return "clock running, high as pd rises";
            4: return "clock running, then stopped high";
            default: return "clock stopped low, then running";
        endcase
    endfunction

    // Report a failure
    task automatic fail(input int index, input string message);
        failures++;
        caseFailures[index]++;
        if (failures <= MaxReports) $display("FAIL at %0d ps, %s: %s", $time, caseName(index), message);
        if (failures == MaxReports) $display("reset_tb: further failures are counted, not printed");
    endtask

    // Drive the clocks
    initial begin
        #(Start);
        clocks = 6'b001010;
        fork
            forever #(Period / 2) clocks[2] = ~clocks[2];
            forever #(Period / 2) clocks[3] = ~clocks[3];
            begin
                repeat (Switch / (Period / 2)) #(Period / 2) clocks[4] = ~clocks[4];
                clocks[4] = 1'b1;
            end
            begin
                #(Switch);
                forever #(Period / 2) clocks[5] = ~clocks[5];
            end
        join_none
    end

    // Hold pd high once the supply is up
    initial begin
        #(PdRise);
        pd = 1'b1;
    end

    for (genvar i = 0; i < Cases; i++) begin : cases
        sequencer dut (
            .clk  (clocks[i]),
            .pd   (pd),
            .clamp(clamps[i]),
            .ready(readies[i])
        );

        // Check every register starts unknown
        // A known value here means that an initial block or a declaration
        // sets it, which would hide a missing reset.
        initial begin
            #(Start / 2);
            if (dut.pd_meta !== 1'bx) fail(i, $sformatf("pd_meta starts at %b", dut.pd_meta));
            if (dut.pd_sync !== 1'bx) fail(i, $sformatf("pd_sync starts at %b", dut.pd_sync));
            if (dut.gate_latched !== 1'bx) fail(i, $sformatf("gate_latched starts at %b", dut.gate_latched));
            if (dut.count !== 'x) fail(i, $sformatf("count starts at %b", dut.count));
            if (dut.clamp !== 1'bx) fail(i, $sformatf("clamp starts at %b", dut.clamp));
            if (dut.ready !== 1'bx) fail(i, $sformatf("ready starts at %b", dut.ready));
        end

        // Check the outputs on every change and edge
        always @(clamps[i] or readies[i] or clocks[i]) begin
            if ($time > PdRise) begin
                samples[i]++;
                if (clamps[i] !== 1'b1 || readies[i] !== 1'b0) begin
                    fail(i, $sformatf("clamp %b and ready %b while pd is high", clamps[i], readies[i]));
                end
            end
        end

        // Check the outputs between events
        initial begin
            #(PdRise + 1);
            while ($time < Finish) begin
                samples[i]++;
                if (clamps[i] !== 1'b1 || readies[i] !== 1'b0) begin
                    fail(i, $sformatf("clamp %b and ready %b while pd is high", clamps[i], readies[i]));
                end
                #(Strobe);
            end
        end
    end

    // Report each case
    initial begin
        $display("reset_tb: registers start unknown, pd rises at %0d ps and stays high for %0d us", PdRise, Finish / 1_000_000);
        #(Finish + 1);
        for (int i = 0; i < Cases; i++) begin
            $display("reset_tb: %s, %0d samples, %0d failures", caseName(i), samples[i], caseFailures[i]);
        end
        $display("reset_tb: %0d failures", failures);
        $finish;
    end

endmodule
