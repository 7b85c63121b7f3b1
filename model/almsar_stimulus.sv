// =============================================================================
// almsar_stimulus.sv    Ramp, sine and level runs of the model
// =============================================================================

`timescale 1ns / 1ps

module almsar_stimulus;

    localparam real PERIOD = 62.5;
    localparam real PI     = 3.14159265358979323846;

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

    almsar_model model (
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
    // Plusargs
    // -------------------------------------------------------------------------
    function automatic real real_plusarg(input string name, input real default_value);
        string text, extra;
        real   number;
        if (!$value$plusargs({name, "=%s"}, text)) return default_value;
        if ($sscanf(text, "%f%s", number, extra) != 1)
            $fatal(1, "almsar_stimulus: +%s=%s is not a number", name, text);
        return number;
    endfunction

    function automatic int int_plusarg(input string name, input int default_value);
        string text, extra;
        int    number;
        if (!$value$plusargs({name, "=%s"}, text)) return default_value;
        if ($sscanf(text, "%d%s", number, extra) != 1 || number < 1)
            $fatal(1, "almsar_stimulus: +%s=%s is not a positive integer", name, text);
        return number;
    endfunction

    // -------------------------------------------------------------------------
    // Frames
    // -------------------------------------------------------------------------
    integer out;
    int     frames = 0;
    int     waited = 0;

    // A sequencer that gives no code would otherwise leave the run hanging
    always @(posedge clk)
        if (++waited > 48) $fatal(1, "almsar_stimulus: no DVALID in 48 cycles after frame %0d", frames);

    // The next frame's input and offset are set in the low phase after
    // DVALID, which is ahead of both its take point and its sampling instant.
    real residue = 0.0;

    task automatic convert(input real level, input logic offset, output int code);
        vin    = level;
        ofs_en = offset;
        @(posedge dvalid);
        residue = model.residue;
        @(negedge clk);
        waited = 0;
        if (dofs !== offset)
            $fatal(1, "almsar_stimulus: frame %0d: DOFS %b, offset taken %b", frames, dofs, offset);
        code = dout;
        frames++;
    endtask

    // -------------------------------------------------------------------------
    // Modes
    // -------------------------------------------------------------------------
    task automatic run_ramp();
        int  hits;
        int  overdrive;
        int  pairs;
        int  steps;
        int  code_plain, code_offset;
        real lsb, level;
        string text, extra;

        // The ramp runs past both ends by more than the largest comparator
        // offset that the specification allows (25 LSB), so codes 1 and 1022
        // take their full share of hits at every mismatch sample.
        hits      = int_plusarg("hits", 16);
        overdrive = int_plusarg("overdrive", 32);
        pairs     = 1;
        if ($value$plusargs("pairs=%s", text))
            if ($sscanf(text, "%d%s", pairs, extra) != 1 || pairs < 0 || pairs > 1)
                $fatal(1, "almsar_stimulus: +pairs=%s is not 0 or 1", text);
        lsb       = vrefh / 1024.0;
        steps     = (1024 + 2 * overdrive) * hits;
        $fdisplay(out, "# mode ramp hits %0d pairs %0d vrefh %.6f from %0d to %0d LSB", hits, pairs, vrefh,
                  -overdrive, 1024 + overdrive);
        if (pairs)
            $fdisplay(out, "# vin_v code_without_offset code_with_offset");
        else
            $fdisplay(out, "# vin_v code_without_offset");

        for (int i = 0; i <= steps; i++) begin
            level = (-real'(overdrive) + real'(i) / real'(hits)) * lsb;
            convert(level, 1'b0, code_plain);
            if (pairs) begin
                convert(level, 1'b1, code_offset);
                $fdisplay(out, "%.9f %0d %0d", level, code_plain, code_offset);
            end else
                $fdisplay(out, "%.9f %0d", level, code_plain);
        end
    endtask

    task automatic run_sine();
        int  samples, cycles;
        real amplitude_dbfs, amplitude, level;
        int  code;

        samples        = int_plusarg("samples", 4096);
        cycles         = int_plusarg("cycles", 2039);
        amplitude_dbfs = real_plusarg("amplitude_dbfs", -1.0);
        amplitude      = vrefh / 2.0 * 10.0 ** (amplitude_dbfs / 20.0);
        $fdisplay(out, "# mode sine samples %0d cycles %0d amplitude_dbfs %.3f vrefh %.6f",
                  samples, cycles, amplitude_dbfs, vrefh);

        for (int n = 0; n < samples; n++) begin
            level = vrefh / 2.0 + amplitude * $sin(2.0 * PI * real'(cycles) * real'(n) / real'(samples));
            convert(level, 1'b0, code);
            $fdisplay(out, "%0d", code);
        end
    endtask

    task automatic run_levels();
        string text = "0.0442,0.1696,0.2941,0.4186,0.5440,0.6684,0.7938,0.9186";
        string field, extra;
        real   fractions [$];
        real   fraction;
        int    start = 0;
        int    code;

        void'($value$plusargs("levels=%s", text));
        for (int i = 0; i <= text.len(); i++) begin
            if (i == text.len() || text[i] == ",") begin
                field = text.substr(start, i - 1);
                if ($sscanf(field, "%f%s", fraction, extra) != 1)
                    $fatal(1, "almsar_stimulus: +levels: '%s' is not a fraction", field);
                fractions.push_back(fraction);
                start = i + 1;
            end
        end
        $fdisplay(out, "# mode levels vrefh %.6f", vrefh);
        $fdisplay(out, "# fraction code residue_v");

        foreach (fractions[n]) begin
            convert(fractions[n] * vrefh, 1'b0, code);
            $fdisplay(out, "%.9f %0d %.9e", fractions[n], code, residue);
        end
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------
    initial begin
        string mode, file;

        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "almsar_stimulus: no +mode=ramp|sine|levels");
        if (!$value$plusargs("out=%s", file))  $fatal(1, "almsar_stimulus: no +out=FILE");
        vrefh = real_plusarg("vrefh", 1.0);
        if (vrefh <= vrefl) $fatal(1, "almsar_stimulus: +vrefh must be above VREFL");
        if (mode != "ramp" && mode != "sine" && mode != "levels")
            $fatal(1, "almsar_stimulus: unknown mode '%s'", mode);
        out = $fopen(file, "w");
        if (out == 0) $fatal(1, "almsar_stimulus: cannot write '%s'", file);

        // Reset asserted after time zero, since Icarus gives initial values no event
        #10 rst_n = 1'b0;
        pd = 1'b1;
        #100 rst_n = 1'b1;
        pd = 1'b0;

        if (mode == "ramp")      run_ramp();
        else if (mode == "sine") run_sine();
        else                     run_levels();

        $fclose(out);
        $finish;
    end

endmodule
