`timescale 1ns/1ps

// Start-up calibration of the element model through the sequencer, over a set of seeds.
module startup_tb;

    localparam int  ELEMENTS     = 8;
    localparam int  SLOT_CYCLES  = 128;
    localparam int  ROUND_CYCLES = ELEMENTS * SLOT_CYCLES;
    localparam int  CAL_CYCLES   = 8 * ROUND_CYCLES;
    localparam int  FIRST_SEED   = 1000;
    localparam real ERROR_SIGMA  = 0.0033;    // built error of C_DAC, units of Q_u
    localparam int  MAX_MESSAGES = 20;

    logic       clk   = 1'b0;
    logic       dclk  = 1'b0;
    logic       rst_n = 1'b0;
    logic [6:0] din   = 7'b000_1111;
    logic [7:0] cal;
    logic [7:0] d;
    logic       ready;

    int    seed;             // state of the draws
    int    seed_number;      // the seed's own number, for the messages and the table
    int    seeds = 100;
    string parameters;
    string seeds_file;
    string errors_file;
    int    table_file = 0;
    bit    fixed = 1'b0;
    real   fixed_error [ELEMENTS];
    int    failures = 0;
    real   worst_inl = 0.0;
    real   worst_residual = 0.0;

    sequencer dut (
        .dclk  (dclk),
        .clk   (clk),
        .rst_n (rst_n),
        .din   (din),
        .cal   (cal),
        .d     (d),
        .ready (ready)
    );

    elements model (
        .dclk  (dclk),
        .rst_n (rst_n),
        .cal   (cal),
        .d     (d)
    );

    // CLOCKS
    // dclk rises 3 ns after clk, from phase 1, as the clock generator makes it.
    always #25 clk = ~clk;

    always @(posedge clk) begin
        #3 dclk = 1'b1;
        #20 dclk = 1'b0;
    end

    // HELPERS
    task automatic fail(input string message);
        if (failures < MAX_MESSAGES)
            $display("ERROR: seed %0d: %s", seed_number, message);
        failures++;
    endtask

    task automatic normal(output real value);
        value = $dist_normal(seed, 0, 1000000) / 1.0e6;
    endtask

    task automatic read_errors(input string path);
        int  file;
        int  fields;
        real value;
        string extra;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "error file %s cannot be opened", path);
        for (int i = 0; i < ELEMENTS; i++) begin
            fields = $fscanf(file, "%f", value);
            if (fields != 1 || !model.finite(value))
                $fatal(1, "error file %s: entry %0d is not a finite number", path, i);
            fixed_error[i] = value;
        end
        if ($fscanf(file, "%s", extra) == 1)
            $fatal(1, "error file %s holds more than %0d entries", path, ELEMENTS);
        $fclose(file);
    endtask

    // ELEMENTS OF A SEED
    task automatic build_elements();
        real error;
        real offset;
        real z;

        for (int i = 0; i < ELEMENTS; i++) begin
            normal(z);
            error = fixed ? fixed_error[i] : ERROR_SIGMA * z;
            offset = 0.0;
            for (int g = 0; g < model.groups; g++) begin
                normal(z);
                offset = offset + z * model.group_sigma[g];
            end
            model.build(i, error, offset);
        end
    endtask

    // CHARGE OF A CYCLE
    // din is held, so every cycle of a slot delivers the same code through the spread.
    task automatic check_charges(input int calibrating);
        int element;

        if (model.charge[calibrating] != 0.0)
            fail($sformatf("element %0d delivered charge while calibrating", calibrating));
        for (int b = 0; b < ELEMENTS - 1; b++) begin
            element = (b < calibrating) ? b : b + 1;
            if ((model.charge[element] > 0.0) != din[b] || model.charge[element] == 0.0)
                fail($sformatf("element %0d delivered %g for din bit %0d at %b", element,
                               model.charge[element], b, din[b]));
        end
    endtask

    // FIGURES OF A SLOT
    // The code spread gives din bit b to element b below the calibrating element and to element b + 1
    // from it upwards. INL is taken against the line through codes 0 and 7, as measure.py does.
    task automatic measure(input int calibrating, output real inl, output real residual);
        real unit [ELEMENTS-1];
        real level [ELEMENTS];
        real full_scale;
        real deviation;
        int  element;

        residual = 0.0;
        for (int b = 0; b < ELEMENTS - 1; b++) begin
            element = (b < calibrating) ? b : b + 1;
            unit[b] = model.sum_gain * (1.0 + model.residual(element));
            if (100.0 * model.residual(element) > residual)
                residual = 100.0 * model.residual(element);
            if (-100.0 * model.residual(element) > residual)
                residual = -100.0 * model.residual(element);
        end

        for (int code = 0; code < ELEMENTS; code++) begin
            level[code] = 0.0;
            for (int b = 0; b < ELEMENTS - 1; b++)
                level[code] = level[code] + ((b < code) ? unit[b] : -unit[b]);
        end

        full_scale = level[ELEMENTS-1] - level[0];
        if (full_scale == 0.0)
            $fatal(1, "codes 0 and 7 deliver the same charge");
        inl = 0.0;
        for (int code = 0; code < ELEMENTS; code++) begin
            deviation = level[code] - (level[0] + full_scale * code / (ELEMENTS - 1));
            if (deviation < 0.0)
                deviation = -deviation;
            if (deviation > inl)
                inl = deviation;
        end
        inl = 100.0 * inl / (full_scale < 0.0 ? -full_scale : full_scale);
    endtask

    // ONE SEED
    // Reset is asserted and released 2 ns after clk falls, away from every dclk edge.
    task automatic run_seed(input int index);
        int  launches;
        real inl;
        real residual;
        real seed_inl;
        real seed_residual;

        seed_number = FIRST_SEED + index;
        seed = seed_number;
        build_elements();

        @(negedge clk);
        #2 rst_n = 1'b0;
        repeat (4) @(posedge clk);
        @(negedge clk);
        #2 rst_n = 1'b1;

        // ready is set on the launch after the last of 8192 calibration cycles
        launches = 0;
        do begin
            @(posedge dclk);
            #1 launches++;
        end while (!ready && launches <= CAL_CYCLES);
        if (launches != CAL_CYCLES + 1)
            fail($sformatf("ready after %0d calibration cycles, expected %0d", launches - 1, CAL_CYCLES));

        seed_inl = 0.0;
        seed_residual = 0.0;
        for (int slot = 0; slot < ELEMENTS; slot++) begin
            repeat (SLOT_CYCLES) begin
                @(negedge dclk);
                #1;
                if (cal !== 8'b1 << slot || ready !== 1'b1)
                    fail($sformatf("cal %b and ready %b in slot %0d after ready", cal, ready, slot));
                check_charges(slot);
            end
            measure(slot, inl, residual);
            if (inl > seed_inl)
                seed_inl = inl;
            if (residual > seed_residual)
                seed_residual = residual;
        end

        if (table_file != 0)
            $fdisplay(table_file, "%0d %.9g %.9g", seed_number, seed_inl, seed_residual);
        if (seed_inl > worst_inl)
            worst_inl = seed_inl;
        if (seed_residual > worst_residual)
            worst_residual = seed_residual;
    endtask

    // RUN
    initial begin
        if (!$value$plusargs("parameters=%s", parameters))
            $fatal(1, "no +parameters=FILE");
        if ($value$plusargs("seeds=%d", seeds) && seeds < 1)
            $fatal(1, "+seeds=%0d", seeds);
        if ($value$plusargs("errors=%s", errors_file)) begin
            read_errors(errors_file);
            fixed = 1'b1;
        end
        if ($value$plusargs("seeds_file=%s", seeds_file)) begin
            table_file = $fopen(seeds_file, "w");
            if (table_file == 0)
                $fatal(1, "%s cannot be written", seeds_file);
            $fdisplay(table_file, "seed inl_pct_fs residual_pct");
        end
        model.read_parameters(parameters);

        for (int index = 0; index < seeds; index++)
            run_seed(index);

        if (table_file != 0)
            $fclose(table_file);
        if (failures > 0)
            $fatal(1, "%0d failures", failures);
        $display("seeds = %0d", seeds);
        $display("inl_pct_fs = %.9g", worst_inl);
        $display("residual_pct = %.9g", worst_residual);
        $finish;
    end

endmodule
