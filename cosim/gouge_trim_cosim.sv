`timescale 1ns / 1ps

// bit order, MSB first as d_cosim lists its nodes
//   stimulus = {load_code[4:0], load, cal_en, grant_b, grant_a, rst_n, clk}
//   response = {locked, code[4:0], trim_n[23:0]}
// rst_n must be low at the operating point. Released any later, the reset edge is missed,
// and the unknown outputs never reach ngspice, which keeps them at 0 (all legs on).
module gouge_trim_cosim (
    input  wire [10:0] stimulus,
    output wire [29:0] response
);

    wire [23:0] trim_n;
    wire [4:0]  code;
    wire        locked;

    gouge_trim trim (
        .clk      (stimulus[0]),
        .rst_n    (stimulus[1]),
        .grant_a  (stimulus[2]),
        .grant_b  (stimulus[3]),
        .cal_en   (stimulus[4]),
        .load     (stimulus[5]),
        .load_code(stimulus[10:6]),
        .trim_n   (trim_n),
        .code     (code),
        .locked   (locked)
    );

    assign response = {locked, code, trim_n};

endmodule
