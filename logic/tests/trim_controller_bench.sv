// Trim controller testbench around the model

`timescale 1ns / 1ps

module trim_controller_bench;

    localparam real PERIOD = 10.0;

    // The tester forces the pin through 100 Ohm while the divider draws about
    // 4 uA, so the pin sits up to 0.5 mV below the forced level. A case whose
    // threshold lies that close below a forced level has no single answer.
    localparam real BELOW_MARGIN = 1e-3;
    localparam real ABOVE_MARGIN = 0.1e-3;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       test = 1'b0;
    logic [3:0] trim = 4'b0000;
    logic       decide;
    logic [3:0] sel;
    logic [3:0] code;
    logic       done;
    real        vforce = 3.0;
    real        vout;

    real    threshold [16];
    real    bit_level [4];
    real    delay_ns;
    integer failures = 0;
    integer searches = 0;
    string  name = "unnamed";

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

    chargepump_model #(.PARAMS("model.params")) model (
        .clk   (clk),
        .en    (1'b0),
        .test  (test),
        .sel   (sel),
        .vforce(vforce),
        .iload (0.0),
        .decide(decide),
        .vout  (vout)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Report one failed check
    task automatic fail(input string what);
        failures++;
        $display("logic_bench: FAIL %s at %0t ps: %s", name, $time, what);
    endtask

    // Read the thresholds that the model was given
    // Each tap flips where the tap equals VREF minus the offset.
    task automatic read_thresholds;
        integer    file;
        integer    count;
        integer    tap;
        reg [8*16-1:0] key;
        reg [8*16-1:0] tap_key;
        real       value;
        real       vref;
        real       offset;
        real       ratio [16];
        bit [17:0] seen;

        seen = 0;
        file = $fopen("model.params", "r");
        if (file == 0)
            $fatal(1, "logic_bench: cannot open model.params");
        while (!$feof(file)) begin
            count = $fscanf(file, "%s = %f\n", key, value);
            if (count == 2) begin
                if (key == "vref") begin vref = value; seen[16] = 1; end
                if (key == "offset") begin offset = value; seen[17] = 1; end
                if (key == "delay") delay_ns = value * 1e9;
                for (tap = 0; tap < 16; tap++) begin
                    $sformat(tap_key, "ratio%0d", tap);
                    if (key == tap_key) begin
                        ratio[tap] = value;
                        seen[tap] = 1;
                    end
                end
            end else if (!$feof(file))
                $fatal(1, "logic_bench: unreadable line in model.params");
        end
        $fclose(file);
        if (seen != 18'h3ffff)
            $fatal(1, "logic_bench: model.params lacks figures (mask %h)", seen);
        for (tap = 0; tap < 16; tap++)
            threshold[tap] = (vref - offset) / ratio[tap];
    endtask

    // Find the code straight from the thresholds
    // The answer is the smallest code whose threshold is at or above the
    // forced level, and 15 when every threshold lies below it.
    function automatic logic [3:0] smallest_code(input real level);
        for (int tap = 0; tap < 16; tap++)
            if (threshold[tap] >= level)
                return tap[3:0];
        return 4'd15;
    endfunction

    // Search bit by bit on the levels that the comparator saw (bit_level)
    // Only the cases whose level moves within a search need this, because the
    // smallest code is then no longer one level's answer.
    function automatic logic [3:0] search_levels();
        logic [3:0] result = 4'd0;
        logic [3:0] trial;
        for (int bit_index = 0; bit_index < 4; bit_index++) begin
            trial = result | (4'b1000 >> bit_index);
            if (threshold[trial - 4'd1] <= bit_level[bit_index])
                result = trial;
        end
        return result;
    endfunction

    // Check that no threshold sits on a forced level
    task automatic check_margin(input real level);
        for (int tap = 0; tap < 16; tap++)
            if (threshold[tap] < level + ABOVE_MARGIN && threshold[tap] > level - BELOW_MARGIN)
                fail($sformatf("threshold %0d at %.5f V lies on the forced level %.5f V", tap, threshold[tap], level));
    endtask

    // Wait until a time before clock edge n of a search
    // Edge n comes 3 ns + (n - 1) periods after RST_N rises.
    task automatic wait_before(input realtime start, input integer edge_number, input real lead);
        #(start + 3.0 + (edge_number - 1) * PERIOD - lead - $realtime);
    endtask

    // Pulse RST_N and check the cleared outputs
    // RST_N rises 3 ns before a rising clock edge, which is edge 1 of the search.
    task automatic pulse_reset(output realtime start);
        @(negedge clk);
        #1 rst_n = 1'b0;
        #1;
        if (done !== 1'b0)
            fail($sformatf("DONE is %b during reset", done));
        if (code !== 4'b1000)
            fail($sformatf("CODE is %b during reset, not the cleared 1000", code));
        repeat (2) @(posedge clk);
        @(negedge clk);
        #2 rst_n = 1'b1;
        start = $realtime;
    endtask

    // Run one search and judge it
    // The level moves to level_after just before edge switch_edge (none when
    // 0). TEST falls just before edge fall_edge (none when 0) for 48 cycles,
    // long enough for a search that ran on to finish, and the search is then
    // left unjudged.
    task automatic search(input real level_before, input real level_after,
                          input integer switch_edge, input integer fall_edge);
        realtime    start;
        integer     decision_edge;
        logic [3:0] expected;
        logic [3:0] tap [4];
        logic [3:0] fused;
        logic       moving;

        // Work out the expected code
        // The answer valid at sampling edge 16 (b + 1) is that of the last
        // comparison that has resolved before it.
        moving = 1'b0;
        for (int bit_index = 0; bit_index < 4; bit_index++) begin
            decision_edge = 16 * (bit_index + 1) - 1 - $rtoi(delay_ns / PERIOD);
            bit_level[bit_index] = (switch_edge > 0 && decision_edge >= switch_edge) ? level_after : level_before;
            if (bit_level[bit_index] != level_before)
                moving = 1'b1;
        end
        check_margin(level_before);
        if (switch_edge > 0)
            check_margin(level_after);
        if (moving)
            expected = search_levels();
        else begin
            expected = smallest_code(level_before);
            if (search_levels() != expected)
                fail("the thresholds do not rise with the code");
        end
        for (int bit_index = 0; bit_index < 4; bit_index++)
            tap[bit_index] = ((expected >> (4 - bit_index)) << (4 - bit_index) | (4'b1000 >> bit_index)) - 4'd1;

        vforce = level_before;
        pulse_reset(start);

        for (int edge_number = 1; edge_number <= 80; edge_number++) begin
            wait_before(start, edge_number, 3.0);
            if (edge_number == switch_edge)
                vforce = level_after;
            if (fall_edge > 0 && edge_number == fall_edge)
                test = 1'b0;
            if (fall_edge > 0 && edge_number == fall_edge + 48) begin
                test = 1'b1;
                return;
            end
            #2;

            // Check the outputs 1 ns before the edge
            if (!test) begin
                if (sel !== (trim ^ 4'b1000))
                    fail($sformatf("SEL %b with TEST low, not TRIM xor 1000 = %b", sel, trim ^ 4'b1000));
                if (done !== 1'b0)
                    fail($sformatf("DONE %b after TEST fell mid-search", done));
            end else if (edge_number <= 64) begin
                if (done !== 1'b0)
                    fail($sformatf("DONE %b before edge %0d of the search", done, edge_number));
                if (edge_number % 16 == 0 && sel !== tap[edge_number / 16 - 1])
                    fail($sformatf("SEL %b when bit %0d is sampled, expected tap %0d",
                                   sel, 4 - edge_number / 16, tap[edge_number / 16 - 1]));
            end else begin
                if (done !== 1'b1)
                    fail($sformatf("DONE %b after 64 cycles", done));
                if (code !== (expected ^ 4'b1000))
                    fail($sformatf("CODE %b, expected %b for code %0d", code, expected ^ 4'b1000, expected));
                if (sel !== expected)
                    fail($sformatf("SEL %b after the search, expected %0d", sel, expected));
            end
        end

        // Fuse CODE and check the tap outside test mode
        fused = code;
        trim = fused;
        test = 1'b0;
        #2;
        if (sel !== expected)
            fail($sformatf("SEL %b with CODE %b fused, expected tap %0d", sel, fused, expected));
        searches++;
        $display("logic_bench: %s search %0d at %.4f V: expected code %0d, CODE %b",
                 name, searches, level_before, expected, fused);
        test = 1'b1;
        #5;
    endtask

    initial begin : run
        integer blank;
        integer count;
        integer switch_edge;
        integer fall_edge;
        real    level [3];
        real    given;
        real    level_after;

        void'($value$plusargs("case=%s", name));
        if (!$value$plusargs("trim=%d", blank))
            $fatal(1, "logic_bench: no +trim");
        if (!$value$plusargs("searches=%d", count))
            count = 1;
        if (!$value$plusargs("level1=%f", given))
            $fatal(1, "logic_bench: no +level1");
        level[0] = given;
        level[1] = $value$plusargs("level2=%f", given) ? given : level[0];
        level[2] = $value$plusargs("level3=%f", given) ? given : level[0];
        if (!$value$plusargs("switch_edge=%d", switch_edge))
            switch_edge = 0;
        if (!$value$plusargs("level_after=%f", level_after))
            level_after = level[0];
        if (!$value$plusargs("fall_edge=%d", fall_edge))
            fall_edge = 0;
        read_thresholds();
        if ($test$plusargs("vcd")) begin
            $dumpfile("logic_bench.vcd");
            $dumpvars(0, trim_controller_bench);
        end

        // Check the fuse mapping from power-up
        trim = blank[3:0];
        #20;
        if (sel !== (trim ^ 4'b1000))
            fail($sformatf("SEL %b outside test mode with TRIM %b", sel, trim));
        if (done !== 1'b0 || code !== 4'b1000)
            fail($sformatf("DONE %b CODE %b in the power-on reset", done, code));
        #12 rst_n = 1'b1;
        #18 test = 1'b1;
        #20;

        // Run the searches
        if (fall_edge > 0)
            search(level[0], level[0], 0, fall_edge);
        for (int index = 0; index < count; index++)
            search(level[index], level_after, switch_edge, 0);

        $display("logic_bench: %s searches %0d failures %0d", name, searches, failures);
        $finish;
    end

    // Stop a bench that hangs
    initial begin
        #100us;
        $fatal(1, "logic_bench: %s did not finish", name);
    end

endmodule
