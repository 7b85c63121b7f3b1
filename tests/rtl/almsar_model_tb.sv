// =============================================================================
// almsar_model_tb.sv    Self-checking logic bench around the model
// =============================================================================

`timescale 1ns / 1ps

module almsar_model_tb;

    localparam real PERIOD = 62.5;
    localparam real LSB    = 1.0 / 1024.0;

    // Ideal weights of tests/cases/model_ideal.params
    localparam real UNIT   = 32.0 / 1024.0 / 1.05;

    // Wake sequence: release at the second rising edge, counter restarting at 8
    localparam int RELEASE_EDGE = 2;
    localparam int WAKE_CYCLE   = 8;
    localparam int FIRST_DVALID = RELEASE_EDGE + (16 - WAKE_CYCLE) + 14;

    real  vrefh = 1.0;
    real  vrefl = 0.0;
    real  vin   = 0.0;

    logic clk    = 1'b0;
    logic rst_n  = 1'b1;
    logic pd     = 1'b0;
    logic ofs_en = 1'b0;

    logic [9:0] dout;
    logic       dvalid;
    logic       dofs;

    supply1 vdd;
    supply0 vss;

    almsar_model #(.PARAMS("tests/cases/model_ideal.params")) dut (
        .VDDA   (vdd),
        .VSSA   (vss),
        .VDDD   (vdd),
        .VSSD   (vss),
        .VREFH  (vrefh),
        .VREFL  (vrefl),
        .VIN    (vin),
        .CLK    (clk),
        .RST_N  (rst_n),
        .PD     (pd),
        .OFS_EN (ofs_en),
        .DOUT   (dout),
        .DVALID (dvalid),
        .DOFS   (dofs)
    );

    always #(PERIOD / 2) clk = ~clk;

    // -------------------------------------------------------------------------
    // Expected code
    // -------------------------------------------------------------------------

    // Successive approximation on the top-plate equation with ideal weights:
    // a trial is kept while TOPM - TOPR is not above zero.
    function automatic int expected_code(input real level, input logic offset);
        int  code = 0;
        int  trial, units, binary;
        real topm, topr;

        topr = offset ? UNIT / 2.0 * (vrefh - vrefl) : 0.0;
        for (int bit_index = 9; bit_index >= 0; bit_index--) begin
            trial  = code | (1 << bit_index);
            units  = trial >> 5;
            binary = trial & 31;
            topm   = UNIT * (units * (vrefh - level) + (31 - units) * (vrefl - level))
                   + UNIT * (vrefl - level)
                   + UNIT / 32.0 * binary * (vrefh - vrefl);
            if (!(topm - topr > 0.0)) code = trial;
        end
        return code;
    endfunction

    // -------------------------------------------------------------------------
    // Expected sequencer state
    // -------------------------------------------------------------------------
    wire  awake = rst_n & ~pd;

    int   edges   = 0;        // rising edges since wake-up
    int   cycle   = -1;       // frame cycle, -1 before release
    logic running = 1'b0;
    logic taken   = 1'b0;     // OFS_EN at the take point
    real  sampled = 0.0;

    logic [9:0] expect_dout   = 10'd0;
    logic       expect_dofs   = 1'b0;
    logic       expect_dvalid = 1'b0;
    real        expect_vin    = 0.0;

    int   failures = 0;
    int   codes    = 0;
    int   epoch    = 0;       // counts changes of the expected outputs
    event cycle_start;

    task automatic fail(input string text);
        failures++;
        $display("FAIL %t  %s", $realtime, text);
    endtask

    always @(negedge awake) begin
        edges         = 0;
        cycle         = -1;
        running       = 1'b0;
        taken         = 1'b0;
        expect_dout   = 10'd0;
        expect_dofs   = 1'b0;
        expect_dvalid = 1'b0;
        epoch++;
    end

    always @(posedge clk) begin
        if (awake) begin
            edges++;
            if (edges == RELEASE_EDGE)    cycle = WAKE_CYCLE;
            else if (edges > RELEASE_EDGE) cycle = (cycle + 1) % 16;

            if (cycle == 0) begin
                taken   = ofs_en;
                running = 1'b1;
            end

            if (expect_dvalid != (running && cycle == 14)) epoch++;
            expect_dvalid = running && cycle == 14;
            if (expect_dvalid) begin
                expect_dout = 10'(expected_code(sampled, taken));
                expect_dofs = taken;
                expect_vin  = sampled;
            end
        end
        -> cycle_start;
    end

    // Sampling instant
    always @(negedge clk)
        if (awake && running && cycle == 2) sampled = vin;

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------
    string scene = "reset";

    // A wrong output counts once until its expected value changes again
    int reported [3] = '{-1, -1, -1};

    task automatic check_outputs(input string where);
        if (dvalid !== expect_dvalid && reported[0] != epoch) begin
            reported[0] = epoch;
            fail($sformatf("%s, %s: DVALID %b, expected %b", scene, where, dvalid, expect_dvalid));
        end
        if (dout !== expect_dout && reported[1] != epoch) begin
            reported[1] = epoch;
            fail($sformatf("%s, %s: DOUT %0d, expected %0d (VIN %.6f V, offset %b)",
                           scene, where, dout, expect_dout, expect_vin, expect_dofs));
        end
        if (dofs !== expect_dofs && reported[2] != epoch) begin
            reported[2] = epoch;
            fail($sformatf("%s, %s: DOFS %b, expected %b", scene, where, dofs, expect_dofs));
        end
    endtask

    always @(negedge clk) check_outputs($sformatf("cycle %0d low", cycle));

    always @(posedge clk) begin
        #5 check_outputs($sformatf("cycle %0d high", cycle));
        if (expect_dvalid) codes++;
    end

    // First code after wake-up
    always @(posedge dvalid)
        if (edges != FIRST_DVALID && edges < FIRST_DVALID + 16)
            fail($sformatf("%s: first DVALID %0d rising edges after wake-up, expected %0d",
                           scene, edges, FIRST_DVALID));

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------
    task automatic wait_cycle(input int target);
        do @(cycle_start); while (cycle != target);
    endtask

    // Sets the input and offset of the next frame during cycle 15
    task automatic frame(input real level, input logic offset);
        wait_cycle(15);
        #10;
        vin    = level;
        ofs_en = offset;
    endtask

    // Twenty cycles asleep, then the given time after a rising edge
    task automatic wait_release(input real phase);
        repeat (20) @(posedge clk);
        #(phase);
    endtask

    // Release just after the rising edge, high, just after the falling edge, low
    real phases [4]      = '{0.5, 15.0, PERIOD / 2.0 + 0.5, PERIOD / 2.0 + 15.0};
    int  stop_cycles [4] = '{5, 14, 0, 10};
    real levels [8]      = '{0.0442, 0.1696, 0.2941, 0.4186, 0.5440, 0.6684, 0.7938, 0.9186};

    initial begin
        $timeformat(-9, 2, " ns", 12);
        scene = "wake-up";

        // Reset asserted after time zero, since Icarus gives initial values no event
        #10;
        rst_n = 1'b0;
        pd    = 1'b1;
        #1 check_outputs("asserted");
        wait_release(phases[0]);
        rst_n = 1'b1;
        wait_release(phases[3]);
        pd = 1'b0;

        // Slow ramp, each level without and with the offset
        scene = "ramp";
        for (int i = 0; i <= 312; i++) begin
            frame((-2.85 + 3.3 * i) * LSB, 1'b0);
            frame((-2.85 + 3.3 * i) * LSB, 1'b1);
        end

        // Eight levels
        scene = "levels";
        foreach (levels[n]) begin
            frame(levels[n] * vrefh, 1'b0);
            frame(levels[n] * vrefh, 1'b1);
        end

        // OFS_EN changed in each cycle, just after its rising edge and
        // just before the next one
        scene = "offset change";
        for (int change = 0; change < 16; change++)
            for (int late = 0; late < 2; late++)
                for (int rising = 0; rising < 2; rising++) begin
                    frame(0.3001, rising == 0);
                    wait_cycle(change);
                    #(late ? PERIOD - 1.0 : 1.0);
                    ofs_en = rising == 1;
                    wait_cycle(0);
                end

        // Power-down and reset in mid-frame, released at four phases of CLK
        for (int phase = 0; phase < 4; phase++) begin
            scene = $sformatf("power-down, release phase %0d", phase);
            frame(0.6125, 1'b1);
            wait_cycle(stop_cycles[phase]);
            #10 pd = 1'b1;
            #1 check_outputs("asserted");
            wait_release(phases[phase]);
            pd = 1'b0;
            frame(0.8015 - 0.1 * phase, 1'b0);
            frame(0.8015 - 0.1 * phase, 1'b1);

            scene = $sformatf("reset, release phase %0d", phase);
            frame(0.4001, 1'b0);
            wait_cycle(stop_cycles[3 - phase]);
            #10 rst_n = 1'b0;
            #1 check_outputs("asserted");
            wait_release(phases[phase]);
            rst_n = 1'b1;
            frame(0.2015 + 0.1 * phase, 1'b1);
            frame(0.2015 + 0.1 * phase, 1'b0);
        end
        wait_cycle(15);

        $display("codes checked: %0d", codes);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
