`timescale 1ns/1ps

// Real-number model of the eight calibrated elements, for simulation only.
module elements #(
    parameter int ELEMENTS   = 8,
    parameter int MAX_GROUPS = 32
) (
    input  logic                dclk,
    input  logic                rst_n,
    input  logic [ELEMENTS-1:0] cal,
    input  logic [ELEMENTS-1:0] d
);

    localparam int REQUIRED = 9;

    // PARAMETERS
    real   pole;
    real   settle_fraction;
    real   ota_gain;
    real   phase_step;
    real   top_ratio;
    real   exit_step_v;
    real   droop_per_cycle;
    real   volt_to_unit;     // C_CAL / (2 VREF C_DAC), units of Q_u per volt of V_OC
    real   sum_gain;
    real   shortfall;
    string group_name [MAX_GROUPS];
    real   group_sigma [MAX_GROUPS];
    int    groups = 0;
    bit    loaded = 1'b0;
    string required_name [REQUIRED];

    // STATE
    // Reals start at 0.0, so every element is ideal and at rest until build and reset change it.
    real  error [ELEMENTS];      // built error e, units of Q_u
    real  offset [ELEMENTS];     // switch offset o, units of Q_u per cycle
    real  voc [ELEMENTS];        // held differential V_OC, volts
    real  charge [ELEMENTS];     // delivered in the last cycle, units of Q_u

    // READOUT
    function automatic real correction(input int element);
        return volt_to_unit * voc[element];
    endfunction

    function automatic real residual(input int element);
        return error[element] - correction(element);
    endfunction

    function automatic real delivered();
        real sum;
        sum = 0.0;
        for (int i = 0; i < ELEMENTS; i++)
            sum = sum + charge[i];
        return sum;
    endfunction

    task automatic build(input int element, input real built_error, input real switch_offset);
        if (element < 0 || element >= ELEMENTS)
            $fatal(1, "no element %0d", element);
        error[element]  = built_error;
        offset[element] = switch_offset;
    endtask

    // PARAMETER FILE
    function automatic bit finite(input real value);
        // NaN equals nothing, and infinity minus itself is NaN.
        return (value - value) == 0.0;
    endfunction

    function automatic bit group_shaped(input string name);
        byte character;
        if (name.len() <= 7 || name.substr(0, 6) != "offset_")
            return 1'b0;
        for (int i = 7; i < name.len(); i++) begin
            character = name[i];
            if (!((character >= "a" && character <= "z") || (character >= "A" && character <= "Z") ||
                  (character >= "0" && character <= "9") || character == "_"))
                return 1'b0;
        end
        return 1'b1;
    endfunction

    function automatic int required_index(input string name);
        for (int index = 0; index < REQUIRED; index++)
            if (name == required_name[index])
                return index;
        return -1;
    endfunction

    task automatic read_parameters(input string path);
        string                line;
        string                name;
        string                extra;
        real                  value;
        int                   file;
        int                   fields;
        int                   number;
        int                   index;
        logic [REQUIRED-1:0]  seen;

        required_name = '{"pole", "settle_fraction", "ota_gain", "phase_step", "top_ratio", "exit_step_v",
                          "droop_per_cycle", "volt_to_unit", "sum_gain"};
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "parameter file %s cannot be opened", path);
        seen   = '0;
        groups = 0;
        number = 0;

        while ($fgets(line, file)) begin
            number++;
            name  = "";
            extra = "";
            fields = $sscanf(line, "%s %f %s", name, value, extra);
            if (fields <= 0)
                continue;
            if (fields != 2)
                $fatal(1, "%s line %0d is not a name and a number: %s", path, number, line);
            if (!finite(value))
                $fatal(1, "%s line %0d: %s is not finite", path, number, name);

            index = required_index(name);
            if (index >= 0) begin
                if (seen[index])
                    $fatal(1, "%s line %0d: %s given twice", path, number, name);
                seen[index] = 1'b1;
                case (index)
                    0: pole            = value;
                    1: settle_fraction = value;
                    2: ota_gain        = value;
                    3: phase_step      = value;
                    4: top_ratio       = value;
                    5: exit_step_v     = value;
                    6: droop_per_cycle = value;
                    7: volt_to_unit    = value;
                    8: sum_gain        = value;
                endcase
            end else if (group_shaped(name)) begin
                for (int g = 0; g < groups; g++)
                    if (group_name[g] == name)
                        $fatal(1, "%s line %0d: %s given twice", path, number, name);
                if (groups == MAX_GROUPS)
                    $fatal(1, "%s: more than %0d offset groups", path, MAX_GROUPS);
                group_name[groups]  = name;
                group_sigma[groups] = value;
                groups++;
            end else begin
                $fatal(1, "%s line %0d: unknown parameter %s", path, number, name);
            end
        end
        $fclose(file);

        for (int index = 0; index < REQUIRED; index++)
            if (!seen[index])
                $fatal(1, "%s has no %s", path, required_name[index]);
        if (!(pole > 0.0 && pole <= 1.0))
            $fatal(1, "pole %g is outside (0, 1]", pole);
        if (!(ota_gain > 0.0))
            $fatal(1, "ota_gain %g is not positive", ota_gain);
        if (!(volt_to_unit > 0.0))
            $fatal(1, "volt_to_unit %g is not positive", volt_to_unit);
        if (sum_gain == 0.0)
            $fatal(1, "sum_gain is zero");
        if (!(droop_per_cycle > -1.0))
            $fatal(1, "droop_per_cycle %g empties the hold capacitor in one cycle", droop_per_cycle);

        shortfall = settle_fraction + top_ratio * phase_step / ota_gain;
        if (!(1.0 + shortfall > 0.0))
            $fatal(1, "shortfall %g leaves no correction", shortfall);
        loaded = 1'b1;
    endtask

    // CYCLE
    // Each cycle is booked on dclk's falling edge, when the cal and d launched on its rising edge have
    // settled, so a value read later in the cycle already includes that cycle.
    always @(negedge dclk) begin
        if (rst_n && !loaded)
            $fatal(1, "elements: a cycle came before the parameters were read");
        if (rst_n && ($isunknown(cal) || $isunknown(d)))
            $fatal(1, "elements: cal %b or d %b unknown at %0t", cal, d, $time);
    end

    for (genvar i = 0; i < ELEMENTS; i++) begin : element
        real target;      // V_OC that the calibration settles to
        bit  calibrated;  // calibrating in the last cycle

        always @(negedge dclk or negedge rst_n) begin
            if (!rst_n) begin
                voc[i]     = 0.0;
                charge[i]  = 0.0;
                calibrated = 1'b0;
            end else if (cal[i]) begin
                target     = (error[i] - offset[i]) / (1.0 + shortfall) / volt_to_unit;
                voc[i]     = target + pole * (voc[i] - target);
                charge[i]  = 0.0;
                calibrated = 1'b1;
            end else begin
                // the exit step comes in phase 1, ahead of the charge of its cycle
                if (calibrated)
                    voc[i] = voc[i] + exit_step_v;
                charge[i]  = sum_gain * (d[i] ? 1.0 : -1.0) * (1.0 + error[i] - volt_to_unit * voc[i]);
                voc[i]     = voc[i] * (1.0 + droop_per_cycle);
                calibrated = 1'b0;
            end
        end
    end

endmodule
