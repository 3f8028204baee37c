// Charge pump macro model

`timescale 1ns / 1ps

module chargepump_model #(
    parameter string PARAMS = "model.params"
) (
    input  logic       clk,
    input  logic       en,
    input  logic       test,
    input  logic [3:0] sel,
    input  real        vforce,
    input  real        iload,
    output logic       decide,
    output real        vout
);

    // Tester's source resistance in test mode
    localparam real R_FORCE = 100.0;

    // Divider current is quoted at this output level
    localparam real V_DIVIDER = 3.0;

    real v_oc;
    real r_ssl;
    real r_fsl;
    real r_out;
    real c_total;
    real f_clk;
    real vref;
    real offset;
    real delay_s;
    real i_div;
    real v_start;
    real noise;
    integer noise_seed;
    real ratio [16];

    real  t_last;
    logic fired;

    // Read the block figures
    // Each line of the file is "name = value" in SI units, as the model
    // bench writes it. A missing or unknown name stops the simulation, so
    // no figure silently keeps a default.
    initial begin : read
        integer         file;
        integer         count;
        bit             found;
        integer         tap;
        reg [8*16-1:0]  name;
        reg [8*16-1:0]  tap_name;
        real            value;
        bit [31:0]      seen;

        seen = 0;
        v_start = 0.0;
        noise = 0.0;
        noise_seed = 0;
        file = $fopen(PARAMS, "r");
        if (file == 0)
            $fatal(1, "chargepump_model: cannot open %s", PARAMS);
        while (!$feof(file)) begin
            count = $fscanf(file, "%s = %f\n", name, value);
            if (count != 2) begin
                if (!$feof(file))
                    $fatal(1, "chargepump_model: unreadable line in %s", PARAMS);
            end else begin
                found = 1;
                case (name)
                    "v_oc":    begin v_oc    = value; seen[0] = 1; end
                    "r_ssl":   begin r_ssl   = value; seen[1] = 1; end
                    "r_fsl":   begin r_fsl   = value; seen[2] = 1; end
                    "c_total": begin c_total = value; seen[3] = 1; end
                    "f_clk":   begin f_clk   = value; seen[4] = 1; end
                    "vref":    begin vref    = value; seen[5] = 1; end
                    "offset":  begin offset  = value; seen[6] = 1; end
                    "delay":   begin delay_s = value; seen[7] = 1; end
                    "i_div":   begin i_div   = value; seen[8] = 1; end
                    "v_start": v_start = value;
                    "noise":   noise = value;
                    "noise_seed": noise_seed = $rtoi(value);
                    default:   found = 0;
                endcase
                if (!found) begin
                    for (tap = 0; tap < 16; tap++) begin
                        $sformat(tap_name, "ratio%0d", tap);
                        if (name == tap_name) begin
                            ratio[tap] = value;
                            seen[9 + tap] = 1;
                            found = 1;
                        end
                    end
                end
                if (!found)
                    $fatal(1, "chargepump_model: unknown figure %s in %s", name, PARAMS);
            end
        end
        $fclose(file);
        if (seen != 32'h01ff_ffff)
            $fatal(1, "chargepump_model: %s lacks figures (mask %h)", PARAMS, seen);

        r_out = $sqrt(r_ssl ** 2 + r_fsl ** 2);
        vout = v_start;
        t_last = 0.0;
        decide = 1'b0;
    end

    // Drain the output by the load and the divider since the last event
    task automatic drain;
        real dt;
        dt = ($realtime - t_last) * 1e-9;
        t_last = $realtime;
        if (test)
            vout = vforce - R_FORCE * i_div * vforce / V_DIVIDER;
        else
            vout = vout - (iload + i_div * vout / V_DIVIDER) * dt / c_total;
    endtask

    // Draw the decision noise at the comparator input
    // The draw is in whole nV, because $dist_normal works on integers. With no
    // noise figure the seed is left alone and the decision is noiseless.
    function automatic real decision_noise;
        if (noise <= 0.0)
            return 0.0;
        return $dist_normal(noise_seed, 0, $rtoi(noise * 1e9)) * 1e-9;
    endfunction

    // Compare the selected tap with the reference
    // DECIDE is high for a "low" decision, when the tap lies below VREF by more
    // than the offset, and it is valid one resolve time after the rising edge.
    always @(posedge clk) begin
        drain();
        if (en || test)
            decide <= #(delay_s * 1e9) (vout * ratio[sel] + decision_noise() < vref - offset);
    end

    // Transfer one pump charge in the low half after a "low" decision
    always @(negedge clk) begin
        drain();
        fired = en && !test && decide;
        if (fired)
            vout = vout + (v_oc - vout) / (r_out * f_clk * c_total);
    end

    // Follow the forced level as soon as test mode starts
    always @(test or vforce) drain();

endmodule
