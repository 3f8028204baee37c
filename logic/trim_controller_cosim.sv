// Trim controller for d_cosim

// The d_cosim port lists map their first node to the most significant bit,
// so the bridges list the pins in the order of these vectors from the left.
module trim_controller_cosim (
    input  logic [7:0] pins_in,   // clk rst_n test decide trim[3:0]
    output logic [8:0] pins_out   // sel[3:0] code[3:0] done
);

    logic [3:0] sel;
    logic [3:0] code;
    logic       done;

    trim_controller controller (
        .clk   (pins_in[7]),
        .rst_n (pins_in[6]),
        .test  (pins_in[5]),
        .decide(pins_in[4]),
        .trim  (pins_in[3:0]),
        .sel   (sel),
        .code  (code),
        .done  (done)
    );

    assign pins_out = {sel, code, done};

endmodule
