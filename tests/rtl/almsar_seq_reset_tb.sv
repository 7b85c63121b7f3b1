// =============================================================================
// almsar_seq_reset_tb.sv    Reset test: no output unknown after reset
// =============================================================================

`timescale 1ns / 1ps

module almsar_seq_reset_tb;

    localparam real PERIOD = 62.5;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        pd = 1'b0;
    logic        ofs_en = 1'b0;
    logic        cmp = 1'b0;
    logic        en, pre, amp_en, track, top, clkc, ofs, dvalid, dofs;
    logic [35:0] up;
    logic [9:0]  dout;

    int unknown = 0;
    int samples = 0;

    almsar_seq dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // Each bit on its own, since vvp misjudged $isunknown on a wide concatenation
    function automatic int unknown_bits();
        int count = 0;
        logic [57:0] bits;
        bits = {en, pre, amp_en, track, top, clkc, up, ofs, dout, dvalid, dofs};
        for (int i = 0; i < 58; i++)
            if (bits[i] !== 1'b0 && bits[i] !== 1'b1) count++;
        return count;
    endfunction

    task automatic sample();
        unknown += unknown_bits();
        samples++;
    endtask

    initial begin
        // Reset asserted by an edge after time zero, CLK running
        #10 rst_n = 1'b0;
        repeat (3) begin
            @(negedge clk) sample();
            @(posedge clk) #1 sample();
        end

        // Release, then two frames with the comparator toggling
        rst_n = 1'b1;
        repeat (40) begin
            @(negedge clk) sample();
            @(posedge clk) #1 sample();
            cmp = ~cmp;
        end

        // Power-down and release again
        pd = 1'b1;
        repeat (4) @(posedge clk) #1 sample();
        pd = 1'b0;
        repeat (30) @(posedge clk) #1 sample();

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
