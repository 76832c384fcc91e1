`timescale 1ns / 1ns

// d_cosim takes one input vector and one output vector, most significant bit first
module lemwell_cosim (
    input  logic [6:0]  pins_in,
    output logic [12:0] pins_out
);

    logic       we_hi, we_on, ce_on, re_on, half, cal_done, overload;
    logic [5:0] trim;

    lemwell_logic core (
        .clk     (pins_in[6]),
        .rst_n   (pins_in[5]),
        .we_sel  (pins_in[4]),
        .comp    (pins_in[3]),
        .ce_rail (pins_in[2]),
        .x_limit (pins_in[1]),
        .out_rail(pins_in[0]),
        .we_hi   (we_hi),
        .we_on   (we_on),
        .ce_on   (ce_on),
        .re_on   (re_on),
        .trim    (trim),
        .half    (half),
        .cal_done(cal_done),
        .overload(overload)
    );

    assign pins_out = {overload, cal_done, half, re_on, ce_on, we_on, we_hi, trim};

endmodule
