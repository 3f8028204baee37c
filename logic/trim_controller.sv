// Trim code search

module trim_controller (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic       decide,
    input  logic [3:0] trim,
    output logic [3:0] sel,
    output logic [3:0] code,
    output logic       done
);

    localparam logic [3:0] CENTRE = 4'b1000;

    logic [3:0] result;
    logic [5:0] step;
    logic [3:0] probe;
    logic [3:0] trial;

    // Decode the bit under test
    // The step counter holds the bit index in its top two bits and the cycle
    // within the bit below them. The reset state is all zeros, which is also
    // the state that a two-state simulator starts in when it sees no reset edge.
    assign probe = CENTRE >> step[5:4];
    assign trial = result | probe;

    // Search one bit per 16 cycles, MSB first
    // The tap under test is one code below the trial, and the bit is kept
    // when that tap sits above VREF (decide low), so the search ends on the
    // smallest code whose threshold is at or above the forced output.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            result <= 4'b0000;
            step   <= 6'd0;
            done   <= 1'b0;
        end else if (test && !done) begin
            step <= step + 6'd1;
            if (step[3:0] == 4'd15) begin
                if (!decide)
                    result <= trial;
                if (step[5:4] == 2'd3)
                    done <= 1'b1;
            end
        end
    end

    // Select the tap
    always_comb begin
        if (!test)
            sel = trim ^ CENTRE;
        else if (done)
            sel = result;
        else
            sel = trial - 4'd1;
    end

    // Present the fuse code
    assign code = result ^ CENTRE;

endmodule
