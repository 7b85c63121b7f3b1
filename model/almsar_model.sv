// =============================================================================
// almsar_model.sv    Real-number model of the Almsar converter
// =============================================================================

`timescale 1ns / 1ps

module almsar_model #(
    parameter string PARAMS = ""
) (
    inout  wire        VDDA,
    inout  wire        VSSA,
    inout  wire        VDDD,
    inout  wire        VSSD,
    input  real        VREFH,
    input  real        VREFL,
    input  real        VIN,
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       PD,
    input  logic       OFS_EN,
    output logic [9:0] DOUT,
    output logic       DVALID,
    output logic       DOFS
);

    // -------------------------------------------------------------------------
    // Parameter file
    // -------------------------------------------------------------------------
    localparam int ELEMENTS = 36;
    localparam int REALS    = ELEMENTS + 6;
    localparam int KEYS     = REALS + 2;
    localparam int CORNER   = REALS;
    localparam int SEED     = REALS + 1;

    string  key_name [KEYS];
    int     key_count [KEYS];
    real    value [REALS];

    string  corner;
    integer seed;

    real    weight [ELEMENTS];
    real    sample_weight;
    real    offset_weight;
    real    comparator_offset_v;
    real    comparator_noise_v;
    real    ktc_noise_v;
    real    sampling_offset_v;

    function automatic int key_index(input string key);
        for (int i = 0; i < KEYS; i++)
            if (key == key_name[i]) return i;
        return -1;
    endfunction

    function automatic bit is_word(input string text);
        byte c;
        if (text.len() == 0) return 1'b0;
        for (int i = 0; i < text.len(); i++) begin
            c = text[i];
            if (!((c >= "a" && c <= "z") || (c >= "A" && c <= "Z")
                  || (c >= "0" && c <= "9") || c == "_"))
                return 1'b0;
        end
        return 1'b1;
    endfunction

    task automatic read_parameters(input string file);
        integer descriptor;
        string  line, key, text, extra;
        int     fields, index, number;
        real    number_real;

        for (int k = 0; k < ELEMENTS; k++) key_name[k] = $sformatf("weight_%0d", k);
        key_name[ELEMENTS]     = "sample_weight";
        key_name[ELEMENTS + 1] = "offset_weight";
        key_name[ELEMENTS + 2] = "comparator_offset_v";
        key_name[ELEMENTS + 3] = "comparator_noise_v";
        key_name[ELEMENTS + 4] = "ktc_noise_v";
        key_name[ELEMENTS + 5] = "sampling_offset_v";
        key_name[CORNER]       = "corner";
        key_name[SEED]         = "seed";
        foreach (key_count[i]) key_count[i] = 0;

        descriptor = $fopen(file, "r");
        if (descriptor == 0) $fatal(1, "almsar_model: cannot open parameter file '%s'", file);

        while ($fgets(line, descriptor)) begin
            fields = $sscanf(line, "%s %s %s", key, text, extra);
            if (fields <= 0 || key[0] == "#") continue;

            index = key_index(key);
            if (index < 0)
                $fatal(1, "almsar_model: %s: unknown key '%s'", file, key);
            if (fields != 2)
                $fatal(1, "almsar_model: %s: key '%s' needs exactly one value", file, key);
            if (key_count[index] > 0)
                $fatal(1, "almsar_model: %s: key '%s' given twice", file, key);
            key_count[index]++;

            if (index == CORNER) begin
                if (!is_word(text))
                    $fatal(1, "almsar_model: %s: key 'corner' takes a word, not '%s'", file, text);
                corner = text;
            end else if (index == SEED) begin
                if ($sscanf(text, "%d%s", number, extra) != 1)
                    $fatal(1, "almsar_model: %s: key 'seed' takes an integer, not '%s'", file, text);
                seed = number;
            end else begin
                if ($sscanf(text, "%f%s", number_real, extra) != 1)
                    $fatal(1, "almsar_model: %s: key '%s' takes a real, not '%s'", file, key, text);
                value[index] = number_real;
            end
        end
        $fclose(descriptor);

        foreach (key_count[i])
            if (key_count[i] == 0)
                $fatal(1, "almsar_model: %s: key '%s' missing", file, key_name[i]);

        for (int k = 0; k < ELEMENTS; k++) weight[k] = value[k];
        sample_weight       = value[ELEMENTS];
        offset_weight       = value[ELEMENTS + 1];
        comparator_offset_v = value[ELEMENTS + 2];
        comparator_noise_v  = value[ELEMENTS + 3];
        ktc_noise_v         = value[ELEMENTS + 4];
        sampling_offset_v   = value[ELEMENTS + 5];

        if (comparator_noise_v < 0.0)
            $fatal(1, "almsar_model: %s: key 'comparator_noise_v' is negative", file);
        if (ktc_noise_v < 0.0)
            $fatal(1, "almsar_model: %s: key 'ktc_noise_v' is negative", file);
    endtask

    initial begin
        string file;
        if (!$value$plusargs("almsar_params=%s", file)) file = PARAMS;
        if (file == "") $fatal(1, "almsar_model: no parameter file (+almsar_params=FILE or PARAMS)");
        read_parameters(file);
        build_sums();
    end

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------
    logic        cmp = 1'b0;
    logic        enable, precharge, amplifier_enable;
    logic        track, top, clkc, ofs;
    logic [35:0] up;

    almsar_seq sequencer (
        .clk    (CLK),
        .rst_n  (RST_N),
        .pd     (PD),
        .ofs_en (OFS_EN),
        .cmp    (cmp),
        .en     (enable),
        .pre    (precharge),
        .amp_en (amplifier_enable),
        .track  (track),
        .top    (top),
        .clkc   (clkc),
        .up     (up),
        .ofs    (ofs),
        .dout   (DOUT),
        .dvalid (DVALID),
        .dofs   (DOFS)
    );

    // -------------------------------------------------------------------------
    // Element sums
    // -------------------------------------------------------------------------

    // The weights of the elements at VREFH are summed by table, eight UP
    // bits a lookup, because a loop over 36 elements at every decision
    // took most of the run time in Icarus.
    real unary_sum [4][256];
    real binary_sum [32];
    real unary_total;

    task automatic build_sums();
        for (int group = 0; group < 4; group++)
            for (int pattern = 0; pattern < 256; pattern++) begin
                unary_sum[group][pattern] = 0.0;
                for (int bit_index = 0; bit_index < 8; bit_index++)
                    if (pattern[bit_index] && 8 * group + bit_index < 31)
                        unary_sum[group][pattern] += weight[8 * group + bit_index];
            end

        for (int pattern = 0; pattern < 32; pattern++) begin
            binary_sum[pattern] = 0.0;
            for (int j = 0; j < 5; j++)
                if (pattern[j]) binary_sum[pattern] += weight[31 + j];
        end

        unary_total = 0.0;
        for (int k = 0; k < 31; k++) unary_total += weight[k];
    endtask

    function real unary_at_vrefh();
        return unary_sum[0][up[7:0]] + unary_sum[1][up[15:8]]
             + unary_sum[2][up[23:16]] + unary_sum[3][{1'b0, up[30:24]}];
    endfunction

    function real binary_at_vrefh();
        return binary_sum[up[35:31]];
    endfunction

    // -------------------------------------------------------------------------
    // Analog blocks
    // -------------------------------------------------------------------------
    real vin_sampled = 0.0;
    real ktc_draw    = 0.0;
    real noise_draw  = 0.0;
    real topm        = 0.0;
    real topr        = 0.0;
    real unary_high  = 0.0;
    real residue     = 0.0;

    // $dist_normal returns integers, so the draw is made in millionths of sigma
    function real gaussian(input real sigma);
        if (sigma == 0.0) return 0.0;
        return sigma * $dist_normal(seed, 0, 1_000_000) / 1.0e6;
    endfunction

    // Sampling instant
    always @(negedge top) begin
        vin_sampled = VIN;
        ktc_draw    = gaussian(ktc_noise_v);
    end

    always @(posedge clkc) begin
        // Main array, TOPM - VCM
        unary_high = unary_at_vrefh();
        topm = unary_high * (VREFH - vin_sampled)
             + (unary_total - unary_high) * (VREFL - vin_sampled)
             + sample_weight * (VREFL - vin_sampled)
             + binary_at_vrefh() * (VREFH - VREFL);

        // Reference array, TOPR - VCM
        topr = offset_weight * ((ofs ? VREFH : VREFL) - VREFL);

        // Latch, held until the next CLKC edge
        residue    = topm - topr + sampling_offset_v + ktc_draw;
        noise_draw = gaussian(comparator_noise_v);
        cmp <= residue + noise_draw > comparator_offset_v;
    end

endmodule
