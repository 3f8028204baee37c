// Trim controller reset test

`timescale 1ns / 1ps

module trim_controller_reset;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       test = 1'b0;
    logic       decide = 1'b0;
    logic [3:0] trim = 4'b0101;
    logic [3:0] sel;
    logic [3:0] code;
    logic       done;

    logic [8:0] unknown = 9'b0;
    string      names [9] = '{"done", "code[0]", "code[1]", "code[2]", "code[3]",
                              "sel[0]", "sel[1]", "sel[2]", "sel[3]"};
    logic [7:0] pattern = 8'b1011_0101;
    bit         checking = 1'b0;

    trim_controller controller (
        .clk   (clk),
        .rst_n (rst_n),
        .test  (test),
        .decide(decide),
        .trim  (trim),
        .sel   (sel),
        .code  (code),
        .done  (done)
    );

    always #5 clk = ~clk;

    // Drive DECIDE from a fixed pattern
    always @(negedge clk)
        pattern <= {pattern[6:0], pattern[7] ^ pattern[5] ^ pattern[4] ^ pattern[3]};
    always @(posedge clk)
        decide <= #2 pattern[0];

    // Record every output bit that is ever X or Z
    // Each bit is checked in both halves of every cycle once the reset is low.
    always @(clk) begin : record
        logic [8:0] outputs;
        #1;
        outputs = {sel, code, done};
        if (checking)
            for (int index = 0; index < 9; index++)
                if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                    unknown[index] = 1'b1;
    end

    initial begin : run
        integer count;

        // Check that the registers start unknown
        // A simulator that starts them at zero would pass any reset.
        #23;
        if (!$isunknown(done) || !$isunknown(code))
            $fatal(1, "reset_test: the registers did not start unknown (DONE %b CODE %b)", done, code);

        // Pulse RST_N with TEST low, then check from 1 ns into the pulse
        rst_n = 1'b0;
        #1 checking = 1'b1;
        #20 rst_n = 1'b1;

        // Run a search, hold it with TEST low, and change the fuses
        #30 test = 1'b1;
        #400 test = 1'b0;
        #40 trim = 4'b1110;
        #40 test = 1'b1;
        #500 trim = 4'b0001;
        #100 test = 1'b0;
        #50;

        count = 0;
        for (int index = 0; index < 9; index++)
            if (unknown[index]) begin
                count++;
                $display("reset_test: %s was unknown after reset", names[index]);
            end
        $display("reset_test: 9 output bits checked from 24 ns to %0.0f ns", $realtime);
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
