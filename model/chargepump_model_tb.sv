// Model regulation testbench

`timescale 1ns / 1ps

// Icarus 13 cannot pass a string parameter on to an instance, so the
// parameter file comes in as a macro.
`ifndef MODEL_FIGURES
`define MODEL_FIGURES "model.params"
`endif

module chargepump_model_tb;

    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic       test = 1'b0;
    logic [3:0] sel = 4'b1000;
    real        vforce = 3.0;
    real        iload = 0.0;
    real        stop_ns = 1400.0;
    logic       decide;
    real        vout;
    string      wave_path = "model.data";
    integer     wave;

    chargepump_model #(.PARAMS(`MODEL_FIGURES)) dut (
        .clk(clk), .en(en), .test(test), .sel(sel), .vforce(vforce), .iload(iload),
        .decide(decide), .vout(vout)
    );

    // Take the run settings
    initial begin
        if (!$value$plusargs("iload=%f", iload))
            $fatal(1, "chargepump_model_tb: +iload= is missing");
        void'($value$plusargs("stop=%f", stop_ns));
        void'($value$plusargs("wave=%s", wave_path));
    end

    // Clock the macro at 100 MHz, rising edges at 1 ns + 10 ns k
    initial begin
        #1.0;
        forever begin
            clk = 1'b1;
            #5.0 clk = 1'b0;
            #5.0;
        end
    end

    // Enable at 20 ns as the transistor bench does
    initial #20.0 en = 1'b1;

    // Write the output every 0.5 ns between clock edges
    // The model moves VOUT only at its events, so the drain is brought up to
    // the sample time first. Otherwise the staircase of held values reads
    // about 2 mV high at 20 uA.
    initial begin
        wave = $fopen(wave_path, "w");
        if (wave == 0)
            $fatal(1, "chargepump_model_tb: cannot write %s", wave_path);
        $fdisplay(wave, "time v(vout) decide");
        #0.25;
        while ($realtime <= stop_ns) begin
            dut.drain();
            $fdisplay(wave, "%.6e %.9f %0d", $realtime * 1e-9, vout, decide);
            #0.5;
        end
        $fclose(wave);
        $finish;
    end

endmodule
