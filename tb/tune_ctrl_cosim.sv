// d_cosim wrapper: one input vector and one output vector, because vlnggen reorders ports.
module tune_ctrl_cosim (
    input  logic [8:0] pins_in,
    output logic [8:0] pins_out
);

    tune_ctrl controller (
        .clk     (pins_in[0]),
        .rst_n   (pins_in[1]),
        .en      (pins_in[2]),
        .better  (pins_in[3]),
        .manual  (pins_in[4]),
        .code_in (pins_in[8:5]),
        .code    (pins_out[3:0]),
        .arm     (pins_out[4]),
        .force_best (pins_out[5]),
        .det_en  (pins_out[6]),
        .cmp_en  (pins_out[7]),
        .done    (pins_out[8])
    );

endmodule
