`timescale 1ns/1ps

// Self-checking testbench and reset test of the calibration sequencer.
module sequencer_tb;

    localparam int ELEMENTS     = 8;
    localparam int SLOT_CYCLES  = 128;
    localparam int ROUND_CYCLES = ELEMENTS * SLOT_CYCLES;
    localparam int READY_CYCLES = 8 * ROUND_CYCLES;
    localparam int MAX_MESSAGES = 20;

    logic       clk   = 1'b0;
    logic       dclk  = 1'b0;
    logic       rst_n = 1'b1;
    logic [6:0] din   = '0;
    logic [7:0] cal;
    logic [7:0] d;
    logic       ready;

    logic [6:0] din_previous = '0;   // code driven in the previous cycle
    int         cycle = 0;
    int         edges = 0;           // dclk edges since reset release
    realtime    last_edge = 0.0;
    int         failures = 0;
    int         messages = 0;
    int         seed = 1955;
    int         thermometer_checks [ELEMENTS][8];
    int         other_checks [ELEMENTS];

    sequencer dut (
        .dclk  (dclk),
        .clk   (clk),
        .rst_n (rst_n),
        .din   (din),
        .cal   (cal),
        .d     (d),
        .ready (ready)
    );

    // REFERENCE
    function automatic logic [6:0] thermometer(input int ones);
        logic [6:0] code;
        for (int j = 0; j < 7; j++)
            code[j] = (j < ones);
        return code;
    endfunction

    function automatic int thermometer_ones(input logic [6:0] code);
        for (int ones = 0; ones <= 7; ones++)
            if (code === thermometer(ones))
                return ones;
        return -1;
    endfunction

    function automatic logic [7:0] spread(input logic [6:0] code, input int element);
        logic [7:0] levels;
        for (int j = 0; j < ELEMENTS; j++) begin
            if (j < element)
                levels[j] = code[j];
            else if (j == element)
                levels[j] = 1'b1;
            else
                levels[j] = code[j-1];
        end
        return levels;
    endfunction

    task automatic fail(input string message);
        failures++;
        if (messages < MAX_MESSAGES)
            $display("FAIL at %0.1f ns, %0d edges after reset: %s", $realtime, edges, message);
        else if (messages == MAX_MESSAGES)
            $display("further failures counted but not printed");
        messages++;
    endtask

    // CLOCKS
    // dclk rises 3 ns after clk, just after phase 1 starts, as the clock generator makes it.
    always #25 clk = ~clk;

    always @(posedge clk) begin
        #3 dclk = 1'b1;
        #20 dclk = 1'b0;
    end

    always @(posedge dclk) begin
        last_edge = $realtime;
        edges = rst_n ? edges + 1 : 0;
    end

    always @(negedge rst_n)
        edges = 0;

    // STIMULUS
    // din comes from a register on clk, so it changes 0.5 ns after the edge.
    always @(posedge clk) begin
        din_previous = din;
        cycle++;
        #0.5;
        case (cycle % 16)
            8:       din = 7'b1010011;
            9:       din = 7'b0101100;
            10:      din = 7'b1000000;
            11:      din = 7'b0110101;
            12, 13,
            14, 15:  din = $random(seed);
            default: din = thermometer(cycle % 16);
        endcase
    end

    // CHECKS
    // The outputs are registers on dclk: any change in between, a glitch included, is a failure.
    always @(cal or d or ready) begin
        if (rst_n && $realtime != last_edge)
            fail($sformatf("outputs changed %0.1f ns after the last dclk edge", $realtime - last_edge));
    end

    always @(cal) begin
        if (rst_n && edges > 0 && (edges - 1) % SLOT_CYCLES != 0)
            fail($sformatf("cal changed to %b inside a slot", cal));
    end

    // Read just before the next launch.
    always @(posedge clk) begin
        logic [7:0] cal_expected;
        logic [7:0] d_expected;
        logic       ready_expected;
        int         element;
        int         ones;

        #45;
        if ($isunknown(cal))
            fail($sformatf("cal unknown (%b)", cal));
        if ($isunknown(d))
            fail($sformatf("d unknown (%b)", d));
        if ($isunknown(ready))
            fail($sformatf("ready unknown (%b)", ready));

        if (!rst_n || edges == 0) begin
            cal_expected   = 8'b0000_0000;
            d_expected     = 8'b0101_0101;
            ready_expected = 1'b0;
        end else begin
            element        = ((edges - 1) / SLOT_CYCLES) % ELEMENTS;
            cal_expected   = 8'b1 << element;
            d_expected     = spread(din_previous, element);
            ready_expected = (edges > READY_CYCLES);
            ones = thermometer_ones(din_previous);
            if (ones >= 0)
                thermometer_checks[element][ones]++;
            else
                other_checks[element]++;
        end

        if (cal !== cal_expected)
            fail($sformatf("cal %b, expected %b", cal, cal_expected));
        if (d !== d_expected)
            fail($sformatf("d %b, expected %b for din %b", d, d_expected, din_previous));
        if (ready !== ready_expected)
            fail($sformatf("ready %b, expected %b", ready, ready_expected));
    end

    // SEQUENCE
    // Reset is asserted and released 2 ns after clk falls, away from every dclk edge.
    task automatic hold_reset(input int held_cycles);
        @(negedge clk);
        #2 rst_n = 1'b0;
        repeat (held_cycles) @(posedge clk);
        @(negedge clk);
        #2 rst_n = 1'b1;
    endtask

    initial begin
        #1 rst_n = 1'b0;
        repeat (4) @(posedge clk);
        @(negedge clk);
        #2 rst_n = 1'b1;

        // past ready, then reset in the third slot of the ninth round
        repeat (READY_CYCLES + 300) @(posedge clk);
        hold_reset(5);

        // reset in the middle of the third round, before ready
        repeat (2 * ROUND_CYCLES + 700) @(posedge clk);
        hold_reset(3);

        repeat (READY_CYCLES + 512) @(posedge clk);
        #46;

        // COVERAGE
        for (int element = 0; element < ELEMENTS; element++) begin
            for (int ones = 0; ones <= 7; ones++)
                if (thermometer_checks[element][ones] == 0)
                    fail($sformatf("code %b never checked in slot %0d", thermometer(ones), element));
            if (other_checks[element] == 0)
                fail($sformatf("no non-thermometer code checked in slot %0d", element));
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
