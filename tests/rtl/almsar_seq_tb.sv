// =============================================================================
// almsar_seq_tb.sv    Directed frame, wake-up and power-down tests
// =============================================================================

`timescale 1ns / 1ps

module almsar_seq_tb;

    localparam real PERIOD = 62.5;
    localparam real HIGH   = 10.0;     // sample point in the high phase
    localparam real LOW    = 40.0;     // sample point in the low phase

    logic        clk = 1'b0;
    logic        rst_n;
    logic        pd;
    logic        ofs_en = 1'b0;
    logic        cmp = 1'b0;
    logic        en, pre, amp_en, track, top, clkc, ofs, dvalid, dofs;
    logic [35:0] up;
    logic [9:0]  dout;

    int codes [10] = '{0, 1023, 512, 511, 1, 341, 682, 31, 32, 1000};

    int passed = 0;
    int failed = 0;
    int vin_code = 0;
    int gated_edges = 0;
    int dvalid_edges = 0;

    almsar_seq dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // -------------------------------------------------------------------------
    // Converter model
    // -------------------------------------------------------------------------
    function automatic int dac_value();
        int value = 0;
        for (int k = 0; k < 31; k++) value += up[k] ? 32 : 0;
        for (int j = 0; j < 5; j++) value += up[31 + j] ? (16 >> j) : 0;
        return value;
    endfunction

    function automatic logic is_thermometer();
        int ones = 0;
        for (int k = 0; k < 31; k++) ones += up[k];
        return up[30:0] == 31'((64'd1 << ones) - 1);
    endfunction

    // The latch resolves during the CLKC pulse and holds until the next one
    always @(posedge clkc) cmp <= #2 dac_value() > vin_code;

    always @(posedge dut.clock_gated or posedge dut.load_clock) gated_edges++;
    always @(posedge dvalid) dvalid_edges++;

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------
    task automatic check(input string what, input logic ok);
        if (ok === 1'b1) passed++;
        else begin
            failed++;
            $display("FAIL %t: %s", $realtime, what);
        end
    endtask

    // Signals are tested one by one because vvp misjudged $isunknown on the
    // whole concatenation after a power-down.
    function automatic logic outputs_known();
        return !($isunknown(en) || $isunknown(pre) || $isunknown(amp_en) || $isunknown(track)
                 || $isunknown(top) || $isunknown(clkc) || $isunknown(up) || $isunknown(ofs)
                 || $isunknown(dout) || $isunknown(dvalid) || $isunknown(dofs));
    endfunction

    task automatic check_idle(input string where);
        check({where, ": outputs known"}, outputs_known());
        check({where, ": analog controls low"},
              {track, top, clkc, ofs, pre, dvalid} == 6'b0 && up == 36'd0);
    endtask

    // One frame, entered just after the rising edge of cycle 0. OFS_EN is
    // toggled in mid-frame and set for the next frame during cycle 15.
    task automatic run_frame(input int code, input logic offset, input logic offset_next);
        logic [9:0] expected;
        int         trial;

        vin_code = code;
        for (int k = 0; k < 16; k++) begin
            if (k > 0) @(posedge clk);

            #(HIGH);
            check($sformatf("cycle %0d high: track", k), track == (k <= 3 || k >= 14));
            check($sformatf("cycle %0d high: top", k), top == (k <= 2 || k >= 14));
            check($sformatf("cycle %0d high: clkc", k), clkc == (k >= 4 && k <= 13));
            check($sformatf("cycle %0d high: ofs", k), ofs == (offset && k >= 3 && k <= 13));
            check($sformatf("cycle %0d high: dvalid", k), dvalid == (k == 14));
            if (k == 14) begin
                check($sformatf("code %0d: dout %0d", code, dout), dout == code[9:0]);
                check($sformatf("code %0d: dofs", code), dofs == offset);
            end

            #(LOW - HIGH);
            check($sformatf("cycle %0d low: track", k), track == (k <= 2 || k >= 13));
            check($sformatf("cycle %0d low: top", k), top == (k <= 1 || k >= 13));
            check($sformatf("cycle %0d low: clkc", k), clkc == 1'b0);
            check($sformatf("cycle %0d low: thermometer", k), is_thermometer());
            if (track) check($sformatf("cycle %0d low: up released", k), up == 36'd0);
            if (k >= 3 && k <= 12) begin
                trial    = 12 - k;
                expected = (code[9:0] & ~((10'd2 << trial) - 10'd1)) | (10'd1 << trial);
                check($sformatf("code %0d cycle %0d: trial %0d", code, k, dac_value()),
                      dac_value() == expected);
            end

            if (k == 5)  ofs_en = ~offset;
            if (k == 15) ofs_en = offset_next;
        end
        @(posedge clk);
    endtask

    // Waits from a PD release to the first frame, checking the wake-up steps
    task automatic wake_up();
        int edges = 0;

        @(negedge clk);
        #10 pd = 1'b0;
        #1;
        check("wake: EN and AMP_EN follow PD", en && amp_en);
        check("wake: PRE follows PD", pre);
        check("wake: TRACK waits for release", !track && !top);

        while (edges < 10) begin
            @(posedge clk);
            edges++;
            if (edges == 2) begin
                #1 check("wake: still tracking off before release", !track);
                @(negedge clk);
                #1 check("wake: TRACK and TOP at release", track && top);
            end
            if (edges == 5) #1 check("wake: PRE held", pre);
            if (edges == 6) #1 check("wake: PRE ends four cycles after release", !pre);
            #1 check("wake: no DVALID before the first frame", !dvalid);
        end
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    initial begin
        int edges_before;
        int dvalids_before;

        // Reset, asserted after time zero so that every reset edge is seen
        $timeformat(-9, 1, " ns", 10);
        rst_n = 1'b1;
        pd    = 1'b0;
        #5;
        rst_n = 1'b0;
        pd    = 1'b1;
        #95;
        check_idle("reset");
        check("reset: DOUT cleared", dout == 10'd0 && dofs == 1'b0);

        // Power-down with the clock running
        rst_n = 1'b1;
        gated_edges = 0;
        repeat (20) @(posedge clk);
        #1;
        check_idle("power-down");
        check("power-down: EN and AMP_EN low", !en && !amp_en);
        check("power-down: no gated clock edge", gated_edges == 0);

        // Wake-up and frames
        ofs_en = 1'b0;
        wake_up();
        foreach (codes[n])
            run_frame(codes[n], n % 3 == 1, (n + 1) % 3 == 1);
        check("frames: one DVALID per frame", dvalid_edges == $size(codes));

        // Power-down in mid-frame
        repeat (7) @(posedge clk);
        dvalids_before = dvalid_edges;
        #(HIGH) pd = 1'b1;
        #1;
        check_idle("power-down in frame");
        check("power-down in frame: EN and AMP_EN low", !en && !amp_en);
        gated_edges = 0;
        repeat (40) @(posedge clk);
        #1;
        check("power-down in frame: no gated clock edge", gated_edges == 0);
        check("power-down in frame: no DVALID", dvalid_edges == dvalids_before);
        check("power-down in frame: DOUT cleared", dout == 10'd0 && dofs == 1'b0);

        // Second wake-up, offset on in the first frame
        ofs_en = 1'b1;
        wake_up();
        run_frame(777, 1'b1, 1'b0);
        run_frame(100, 1'b0, 1'b0);

        // Reset in mid-frame
        repeat (9) @(posedge clk);
        #(HIGH) rst_n = 1'b0;
        #1;
        check_idle("reset in frame");
        check("reset in frame: DOUT cleared", dout == 10'd0 && dofs == 1'b0);
        check("reset in frame: EN and AMP_EN follow PD", en && amp_en);

        // Reset release, PD low
        @(negedge clk);
        edges_before = dvalid_edges;
        #10 rst_n = 1'b1;
        #1 check("reset release: PRE high", pre);
        repeat (24) @(posedge clk);
        #1 check("reset release: first DVALID 24 cycles later", dvalid && dvalid_edges == edges_before + 1);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

    initial begin
        #200_000;
        $display("FAIL: time-out");
        $display("%0d passed, %0d failed", passed, failed + 1);
        $finish;
    end

endmodule
