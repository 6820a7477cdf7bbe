`timescale 1ns / 1ps

// bit order, MSB first as d_cosim lists its nodes
//   stimulus = {cal_en, grant_b, grant_a, rst_n, clk}
//   response = {code[4:0], trim_n[23:0]}
// rst_n must be low at the operating point. Released any later, the reset edge is missed,
// and the unknown outputs never reach ngspice, which keeps them at 0 (all legs on).
module trim_search_cosim (
    input  wire [4:0]  stimulus,
    output wire [28:0] response
);

    wire [23:0] trim_n;
    wire [4:0]  code;

    trim_search search (
        .clk      (stimulus[0]),
        .rst_n    (stimulus[1]),
        .grant_a  (stimulus[2]),
        .grant_b  (stimulus[3]),
        .cal_en   (stimulus[4]),
        .load     (1'b0),
        .load_code(5'd0),
        .trim_n   (trim_n),
        .code     (code),
        .step_up  (),
        .step_down()
    );

    assign response = {code, trim_n};

endmodule
