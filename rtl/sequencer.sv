// Wake-up sequencer

module sequencer (
    input  logic clk,
    input  logic pd,
    output logic clamp,
    output logic ready
);

    // Edges are counted from the fall of pd, including the two synchroniser
    // edges, so the counter sees its first clock on edge 3.
    localparam int unsigned SyncEdges  = 2;
    localparam int unsigned ClampEdge  = 14;
    localparam int unsigned ReadyEdge  = 28;
    localparam int unsigned CountWidth = 5;
    localparam int unsigned CountMax   = ReadyEdge - SyncEdges;

    logic                  pd_meta;
    logic                  pd_sync;
    logic                  gate_enable;
    logic                  gate_latched;
    logic                  gated_clk;
    logic [CountWidth-1:0] count;

    // Synchronise pd release
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            pd_meta <= 1'b1;
            pd_sync <= 1'b1;
        end else begin
            pd_meta <= 1'b0;
            pd_sync <= pd_meta;
        end
    end

    // Gate the counter clock
    // The latch is transparent while clk is low, so the enable can only
    // change while gated_clk is held low and the AND never glitches.
    assign gate_enable = ~pd_sync & ~ready;

    always_latch begin
        if (!clk) gate_latched = gate_enable;
    end

    assign gated_clk = clk & gate_latched;

    // Count gated edges
    always_ff @(posedge gated_clk or posedge pd) begin
        if (pd) begin
            count <= '0;
        end else if (count != CountWidth'(CountMax)) begin
            count <= count + 1'b1;
        end
    end

    // Register outputs
    // Both compare against the count before the edge, one below the value
    // reached on the target edge.
    always_ff @(posedge gated_clk or posedge pd) begin
        if (pd) begin
            clamp <= 1'b1;
            ready <= 1'b0;
        end else begin
            if (count >= CountWidth'(ClampEdge - SyncEdges - 1)) clamp <= 1'b0;
            if (count >= CountWidth'(ReadyEdge - SyncEdges - 1)) ready <= 1'b1;
        end
    end

endmodule
