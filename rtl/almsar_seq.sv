// =============================================================================
// almsar_seq.sv    SAR sequencer with power-down and wake-up
// =============================================================================

`timescale 1ns / 1ps

module almsar_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic        ofs_en,
    input  logic        cmp,
    output logic        en,
    output logic        pre,
    output logic        amp_en,
    output logic        track,
    output logic        top,
    output logic        clkc,
    output logic [35:0] up,
    output logic        ofs,
    output logic [9:0]  dout,
    output logic        dvalid,
    output logic        dofs
);

    // -------------------------------------------------------------------------
    // Frame cycles
    // -------------------------------------------------------------------------
    localparam logic [3:0] CYCLE_SAMPLE  = 4'd2;    // TOP opens on its falling edge
    localparam logic [3:0] CYCLE_FIRST   = 4'd3;    // first trial
    localparam logic [3:0] CYCLE_LAST    = 4'd13;   // last decision
    localparam logic [3:0] CYCLE_WAKE    = 4'd8;    // cycle counter at release
    localparam logic [3:0] CYCLE_PRE_END = 4'd11;   // precharge ends after it
    localparam logic [3:0] CYCLE_END     = 4'd15;

    logic       awake;
    logic       clock_gated;
    logic [1:0] release_sync;
    logic       released;

    logic [3:0] cycle;
    logic       running;
    logic       precharged;
    logic       ofs_taken;
    logic       load;
    logic       load_clock;

    logic [9:0] sar;
    logic       window;
    logic [3:0] decision;
    logic [4:0] unary;
    logic [4:0] binary;

    // -------------------------------------------------------------------------
    // Clock gate and release synchroniser
    // -------------------------------------------------------------------------

    // PD and RST_N reach the gate enable asynchronously. A runt clock pulse
    // from the gate's latch can only reach the synchroniser, because every
    // other flip-flop is still held by its reset at that moment.
    assign awake = rst_n & ~pd;

    sg13g2_lgcp_1 clock_gate (
        .GCLK (clock_gated),
        .CLK  (clk),
        .GATE (awake)
    );

    // The first stage samples awake in place of a constant 1 to avoid a tie cell
    always_ff @(posedge clock_gated or negedge awake) begin
        if (!awake) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], awake};
    end

    assign released = release_sync[1];

    // -------------------------------------------------------------------------
    // Cycle counter and wake-up state
    // -------------------------------------------------------------------------

    // The counter restarts at 8, so cycle 0 of the first frame is the
    // eighth cycle after release and the top plates track until then.
    always_ff @(posedge clock_gated or negedge released) begin
        if (!released) cycle <= CYCLE_WAKE;
        else           cycle <= cycle + 4'd1;
    end

    always_ff @(posedge clock_gated or negedge released) begin
        if (!released) begin
            running    <= 1'b0;
            precharged <= 1'b0;
        end else begin
            if (cycle == CYCLE_END)     running    <= 1'b1;
            if (cycle == CYCLE_PRE_END) precharged <= 1'b1;
        end
    end

    // -------------------------------------------------------------------------
    // Rising-edge controls
    // -------------------------------------------------------------------------
    always_ff @(posedge clock_gated or negedge released) begin
        if (!released) begin
            ofs_taken <= 1'b0;
            ofs       <= 1'b0;
            dvalid    <= 1'b0;
        end else begin
            if (cycle == CYCLE_END) ofs_taken <= ofs_en;

            // OFS rises with cycle 3, DVALID and DOUT change with cycle 14
            if (cycle == CYCLE_SAMPLE)    ofs <= ofs_taken;
            else if (cycle == CYCLE_LAST) ofs <= 1'b0;

            dvalid <= load;
        end
    end

    assign load = running && cycle == CYCLE_LAST;

    // Output register, clocked once a frame through its own gate because the
    // kit has no enable flip-flop and eleven multiplexers cost more
    sg13g2_lgcp_1 load_gate (
        .GCLK (load_clock),
        .CLK  (clock_gated),
        .GATE (load)
    );

    always_ff @(posedge load_clock or negedge released) begin
        if (!released) begin
            dout <= 10'd0;
            dofs <= 1'b0;
        end else begin
            dout <= sar;
            dofs <= ofs;
        end
    end

    // -------------------------------------------------------------------------
    // Falling-edge controls
    // -------------------------------------------------------------------------
    always_ff @(negedge clock_gated or negedge released) begin
        if (!released) begin
            track  <= 1'b0;
            top    <= 1'b0;
            window <= 1'b0;
        end else begin
            if (!running || cycle == CYCLE_LAST) track <= 1'b1;
            else if (cycle == CYCLE_FIRST)       track <= 1'b0;

            if (!running || cycle == CYCLE_LAST) top <= 1'b1;
            else if (cycle == CYCLE_SAMPLE)      top <= 1'b0;

            if (cycle == CYCLE_FIRST)     window <= 1'b1;
            else if (cycle == CYCLE_LAST) window <= 1'b0;
        end
    end

    assign clkc = clock_gated & window;

    // -------------------------------------------------------------------------
    // SAR register
    // -------------------------------------------------------------------------

    // CMP high: TOPM above TOPR, so the trial was too large
    assign decision = CYCLE_LAST - cycle;

    always_ff @(negedge clock_gated or negedge released) begin
        if (!released) begin
            sar <= 10'd0;
        end else if (cycle == CYCLE_FIRST) begin
            sar <= 10'b10_0000_0000;
        end else if (window) begin
            for (int i = 0; i < 10; i++) begin
                if (decision == 4'(i))          sar[i] <= ~cmp;
                else if (decision == 4'(i + 1)) sar[i] <= 1'b1;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Element drives
    // -------------------------------------------------------------------------
    assign unary  = track ? 5'd0 : sar[9:5];
    assign binary = track ? 5'd0 : sar[4:0];

    // A shift, not a loop over the units, because the real-number model
    // runs this decoder for every trial. UP31 drives the 16-unit capacitor,
    // UP35 the 1-unit one.
    assign up[30:0]  = ~(31'h7fff_ffff << unary);
    assign up[35:31] = {binary[0], binary[1], binary[2], binary[3], binary[4]};

    // -------------------------------------------------------------------------
    // Bias and preamplifier
    // -------------------------------------------------------------------------
    assign en     = ~pd;
    assign amp_en = ~pd;
    assign pre    = awake & ~precharged;

endmodule
