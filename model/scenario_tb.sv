`timescale 1ns/1ps

// Element 0 against its nominal twin in the element model, on the schedule of the transistor scenario.
module scenario_tb;

    localparam int ELEMENTS = 8;

    logic       dclk  = 1'b0;
    logic       rst_n = 1'b0;
    logic [7:0] cal   = '0;
    logic [7:0] d     = 8'b0000_0011;

    int    reset_cycles  = 4;
    int    cal_cycles    = 100;
    int    hold_cycles   = 24;
    int    unit_cycles   = 2;
    int    window_cycles = 4;
    real   err0          = 0.01;
    string parameters;
    string trace_name;
    int    trace = 0;
    int    cycle = 0;

    real first_unit;
    real second_unit;
    real window_a;
    real window_b;
    real charge;
    real unit;
    real difference;
    real residual0;

    elements model (
        .dclk  (dclk),
        .rst_n (rst_n),
        .cal   (cal),
        .d     (d)
    );

    // CLOCK
    // dclk rises 3 ns into each 50 ns cycle and the model books the cycle when it falls.
    initial begin
        #3;
        forever begin
            dclk = 1'b1;
            #20 dclk = 1'b0;
            #30;
        end
    end

    // ONE CYCLE
    // Levels are launched on dclk as the sequencer launches them. Elements 2 to 7 are absent from the
    // transistor rig, so their charge is left out of the sum.
    task automatic run_cycle(input bit reset, input bit cal0, input bit d0, input bit cal1, input bit d1,
                             output real delivered);
        @(posedge dclk);
        rst_n <= !reset;
        cal   <= {6'b0, cal1, cal0};
        d     <= {6'b0, d1, d0};
        @(negedge dclk);
        #1 delivered = model.charge[0] + model.charge[1];
        if (trace != 0)
            $fdisplay(trace, "%0d %.9g %.9g %.9g %.9g", cycle, model.voc[0], model.voc[1],
                      100.0 * model.residual(0), 100.0 * model.residual(1));
        cycle++;
    endtask

    // SCHEDULE
    initial begin
        if (!$value$plusargs("parameters=%s", parameters))
            $fatal(1, "no +parameters=FILE");
        void'($value$plusargs("reset=%d", reset_cycles));
        void'($value$plusargs("cal=%d", cal_cycles));
        void'($value$plusargs("hold=%d", hold_cycles));
        void'($value$plusargs("unit=%d", unit_cycles));
        void'($value$plusargs("window=%d", window_cycles));
        void'($value$plusargs("err0=%g", err0));
        if (reset_cycles < 1 || cal_cycles < 0 || hold_cycles < 0 || window_cycles < 1)
            $fatal(1, "schedule of %0d reset, %0d calibration, %0d hold and %0d window cycles", reset_cycles,
                   cal_cycles, hold_cycles, window_cycles);
        // the unit is read from one cycle at +1 and one at -1
        if (unit_cycles != 2)
            $fatal(1, "%0d unit cycles, the measurement takes 2", unit_cycles);
        if (!model.finite(err0))
            $fatal(1, "err0 is not finite");
        if ($value$plusargs("trace=%s", trace_name)) begin
            trace = $fopen(trace_name, "w");
            if (trace == 0)
                $fatal(1, "%s cannot be written", trace_name);
            $fdisplay(trace, "cycle v0_v v1_v r0_pct r1_pct");
        end

        model.read_parameters(parameters);
        model.build(0, err0, 0.0);
        for (int i = 1; i < ELEMENTS; i++)
            model.build(i, 0.0, 0.0);

        repeat (reset_cycles)
            run_cycle(1'b1, 1'b0, 1'b1, 1'b0, 1'b1, charge);
        // both calibrate at once, each on its own calibration bus, then hold in use with opposite data
        repeat (cal_cycles)
            run_cycle(1'b0, 1'b1, 1'b1, 1'b1, 1'b1, charge);
        for (int n = 0; n < hold_cycles; n++)
            run_cycle(1'b0, 1'b0, n % 2 == 0, 1'b0, n % 2 == 1, charge);

        run_cycle(1'b0, 1'b0, 1'b1, 1'b0, 1'b1, first_unit);
        run_cycle(1'b0, 1'b0, 1'b0, 1'b0, 1'b0, second_unit);
        residual0 = 100.0 * model.residual(0);

        window_a = 0.0;
        repeat (window_cycles) begin
            run_cycle(1'b0, 1'b0, 1'b1, 1'b0, 1'b0, charge);
            window_a = window_a + charge;
        end
        window_b = 0.0;
        repeat (window_cycles) begin
            run_cycle(1'b0, 1'b0, 1'b0, 1'b0, 1'b1, charge);
            window_b = window_b + charge;
        end

        // FIGURE
        // As the transistor bench reads its integrator: four unit charges over the two unit cycles, and
        // 2 W (q0 - q1) between the windows.
        unit = (first_unit - second_unit) / 4.0;
        if (unit == 0.0)
            $fatal(1, "the unit cycles delivered no charge");
        difference = (window_a - window_b) / (2.0 * window_cycles);

        if (trace != 0)
            $fclose(trace);
        $display("residual_signed_pct = %.9g", 100.0 * difference / unit);
        $display("residual0_pct = %.9g", residual0);
        $finish;
    end

endmodule
