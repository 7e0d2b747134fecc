`timescale 1ns/1ps

// Calibration sequencer that rotates the element under calibration and spreads the code over the rest.
module sequencer (
    input  logic       dclk,
    input  logic       clk,
    input  logic       rst_n,
    input  logic [6:0] din,
    output logic [7:0] cal,
    output logic [7:0] d,
    output logic       ready
);

    localparam int SLOT_BITS = 7;                // 128 cycles per element
    localparam int COUNT_BITS = SLOT_BITS + 7;   // cycle, element, round, done

    logic [6:0]            din_held;
    logic [COUNT_BITS-1:0] count;
    logic [2:0]            element;
    logic [7:0]            selected;
    logic [7:0]            below;
    logic [7:0]            above;

    // INPUT LATCH
    // din changes just after clk rises, and dclk follows a few ns later, so the code is
    // held while clk is high to keep the next code out of this cycle.
    always_latch begin
        if (!clk)
            din_held = din;
    end

    // CODE SPREAD
    assign element  = count[SLOT_BITS+2:SLOT_BITS];
    assign selected = 8'b1 << element;
    assign below    = selected - 8'd1;
    assign above    = ~(below | selected);

    // REGISTERS
    always_ff @(posedge dclk or negedge rst_n) begin
        if (!rst_n) begin
            // Half the elements at +1 and half at -1: the array then delivers no net charge
            // while C_INT is being cleared, and the integrator leaves reset at zero.
            count <= '0;
            cal   <= '0;
            d     <= 8'b0101_0101;
            ready <= 1'b0;
        end else begin
            count <= count + 1'b1;
            cal   <= selected;
            d     <= ({1'b0, din_held} & below) | selected | ({din_held, 1'b0} & above);
            if (count[COUNT_BITS-1])
                ready <= 1'b1;
        end
    end

endmodule
