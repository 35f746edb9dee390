// One-vector wrapper of aq_cal for ngspice d_cosim through Verilator.

module aq_cal_cosim (
    input  logic [11:0] stimulus,
    output logic [28:0] response
);

    aq_cal calibration (
        .clk       (stimulus[0]),      // clk
        .rst_n     (stimulus[1]),      // rst_n
        .enable    (stimulus[2]),      // enable
        .code      (stimulus[10:3]),   // code[7:0]
        .comp_out  (stimulus[11]),     // comp_out
        .cp        (response[7:0]),    // cp[7:0]
        .cn        (response[15:8]),   // cn[7:0]
        .trim      (response[21:16]),  // trim[5:0]
        .trim_half (response[22]),     // trim_half
        .qfg_short (response[23]),     // qfg_short
        .cal_load  (response[24]),     // cal_load
        .cal_swap  (response[25]),     // cal_swap
        .comp_az   (response[26]),     // comp_az
        .comp_clk  (response[27]),     // comp_clk
        .ready     (response[28])      // ready
    );

endmodule
