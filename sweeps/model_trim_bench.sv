// Trim of one model instance and its closed-loop check

`timescale 1ns / 1ps

module model_trim_bench;

    localparam real PERIOD = 10.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       loop = 1'b0;
    logic [3:0] fused = 4'b0000;
    logic [3:0] search_sel;
    logic [3:0] search_code;
    logic       search_done;
    logic       search_decide;
    logic [3:0] loop_sel;
    real        search_vout;
    real        vforce = 3.0;
    real        probe = 3.0;
    real        iload = 40e-6;
    real        window_ns = 1000.0;
    real        stop_ns = 3000.0;
    integer     table_file;

    // Closed-loop models, one for each corner and load
    logic decide_typical_noload, decide_typical_loaded;
    logic decide_slow_cold_noload, decide_slow_cold_loaded;
    logic decide_fast_hot_noload, decide_fast_hot_loaded;
    real  vout_typical_noload, vout_typical_loaded;
    real  vout_slow_cold_noload, vout_slow_cold_loaded;
    real  vout_fast_hot_noload, vout_fast_hot_loaded;
    logic pump_typical_noload = 1'b0, pump_typical_loaded = 1'b0;
    logic pump_slow_cold_noload = 1'b0, pump_slow_cold_loaded = 1'b0;
    logic pump_fast_hot_noload = 1'b0, pump_fast_hot_loaded = 1'b0;

    always #(PERIOD / 2) clk = ~clk;

    // Search the code at typical in test mode
    trim_controller search (
        .clk(clk), .rst_n(rst_n), .test(1'b1), .decide(search_decide), .trim(4'b0000),
        .sel(search_sel), .code(search_code), .done(search_done)
    );

    // The search model reads a file of its own, which adds the decision noise
    // in the noisy search.
    chargepump_model #(.PARAMS("search.params")) search_model (
        .clk(clk), .en(1'b0), .test(1'b1), .sel(search_sel), .vforce(vforce), .iload(0.0),
        .decide(search_decide), .vout(search_vout)
    );

    // Select the tap from the fused code outside test mode
    trim_controller fuses (
        .clk(clk), .rst_n(rst_n), .test(1'b0), .decide(1'b0), .trim(fused),
        .sel(loop_sel), .code(), .done()
    );

    // Hold each closed-loop model in test mode at the forced level until the
    // code is fused, so every loop starts from the forced output. Their vforce
    // is the probe level, which acts only in test mode.
    chargepump_model #(.PARAMS("typical.params")) typical_noload (
        .clk(clk), .en(loop), .test(!loop), .sel(loop_sel), .vforce(probe), .iload(0.0),
        .decide(decide_typical_noload), .vout(vout_typical_noload));
    chargepump_model #(.PARAMS("typical.params")) typical_loaded (
        .clk(clk), .en(loop), .test(!loop), .sel(loop_sel), .vforce(probe), .iload(iload),
        .decide(decide_typical_loaded), .vout(vout_typical_loaded));
    chargepump_model #(.PARAMS("slow_cold.params")) slow_cold_noload (
        .clk(clk), .en(loop), .test(!loop), .sel(loop_sel), .vforce(probe), .iload(0.0),
        .decide(decide_slow_cold_noload), .vout(vout_slow_cold_noload));
    chargepump_model #(.PARAMS("slow_cold.params")) slow_cold_loaded (
        .clk(clk), .en(loop), .test(!loop), .sel(loop_sel), .vforce(probe), .iload(iload),
        .decide(decide_slow_cold_loaded), .vout(vout_slow_cold_loaded));
    chargepump_model #(.PARAMS("fast_hot.params")) fast_hot_noload (
        .clk(clk), .en(loop), .test(!loop), .sel(loop_sel), .vforce(probe), .iload(0.0),
        .decide(decide_fast_hot_noload), .vout(vout_fast_hot_noload));
    chargepump_model #(.PARAMS("fast_hot.params")) fast_hot_loaded (
        .clk(clk), .en(loop), .test(!loop), .sel(loop_sel), .vforce(probe), .iload(iload),
        .decide(decide_fast_hot_loaded), .vout(vout_fast_hot_loaded));

    // Mark the low halves in which each model pumps
    always @(negedge clk) begin
        pump_typical_noload   <= loop && decide_typical_noload;
        pump_typical_loaded   <= loop && decide_typical_loaded;
        pump_slow_cold_noload <= loop && decide_slow_cold_noload;
        pump_slow_cold_loaded <= loop && decide_slow_cold_loaded;
        pump_fast_hot_noload  <= loop && decide_fast_hot_noload;
        pump_fast_hot_loaded  <= loop && decide_fast_hot_loaded;
    end

    always @(posedge clk) begin
        pump_typical_noload   <= 1'b0;
        pump_typical_loaded   <= 1'b0;
        pump_slow_cold_noload <= 1'b0;
        pump_slow_cold_loaded <= 1'b0;
        pump_fast_hot_noload  <= 1'b0;
        pump_fast_hot_loaded  <= 1'b0;
    end

    task automatic write_row;
        $fwrite(table_file, "%.9e %.7f %0d %.7f %0d %.7f %0d %.7f %0d %.7f %0d %.7f %0d\n", $realtime * 1e-9,
                vout_typical_noload, pump_typical_noload, vout_typical_loaded, pump_typical_loaded,
                vout_slow_cold_noload, pump_slow_cold_noload, vout_slow_cold_loaded, pump_slow_cold_loaded,
                vout_fast_hot_noload, pump_fast_hot_noload, vout_fast_hot_loaded, pump_fast_hot_loaded);
    endtask

    // Stop a search that never finishes
    initial begin
        #(100 * PERIOD);
        if (search_done !== 1'b1)
            $fatal(1, "model_trim_bench: no DONE within 100 cycles");
    end

    initial begin : run
        realtime start;
        realtime edge_time;

        void'($value$plusargs("vforce=%f", vforce));
        void'($value$plusargs("iload=%f", iload));
        void'($value$plusargs("window_ns=%f", window_ns));
        void'($value$plusargs("stop_ns=%f", stop_ns));
        probe = vforce;

        // Search the code after a reset pulse
        #33 rst_n = 1'b1;
        wait (search_done === 1'b1);
        if ($isunknown(search_code))
            $fatal(1, "model_trim_bench: CODE %b at DONE", search_code);
        fused = search_code;
        $display("model_trim_bench: trim code %0d, CODE %b", search_code ^ 4'b1000, search_code);

        // Close the loops with the fused code
        @(negedge clk);
        #2 loop = 1'b1;
        start = $realtime;
        table_file = $fopen("loop.data", "w");
        if (table_file == 0)
            $fatal(1, "model_trim_bench: cannot write loop.data");
        $fwrite(table_file, "time v(typical_noload) m(typical_noload) v(typical_loaded) m(typical_loaded)");
        $fwrite(table_file, " v(slow_cold_noload) m(slow_cold_noload) v(slow_cold_loaded) m(slow_cold_loaded)");
        $fwrite(table_file, " v(fast_hot_noload) m(fast_hot_noload) v(fast_hot_loaded) m(fast_hot_loaded)\n");

        // Sample each model on both sides of every clock edge
        // The model brings VOUT up to date only on an event, so the probe level
        // moves by 1 uV 2 ps before each edge, and the row 1 ps before the edge
        // holds the true lowest point ahead of a pump transfer.
        #(start + window_ns - $realtime);
        @(posedge clk);
        edge_time = $realtime;
        while (edge_time < start + stop_ns) begin
            edge_time = edge_time + PERIOD / 2;
            #(edge_time - 0.002 - $realtime);
            probe = (probe == vforce) ? vforce + 1e-6 : vforce;
            #0.001 write_row();
            #0.002 write_row();
        end
        $fclose(table_file);
        $display("model_trim_bench: loops ran from %0.1f ns to %0.1f ns", start, $realtime);
        $finish;
    end

endmodule
