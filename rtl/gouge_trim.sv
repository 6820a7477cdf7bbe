`timescale 1ns / 1ps

module gouge_trim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cal_en,
    input  logic        grant_a,
    input  logic        grant_b,
    input  logic        load,
    input  logic [4:0]  load_code,
    output logic [23:0] trim_n,
    output logic [4:0]  code,
    output logic        locked
);

    localparam logic [2:0] ReversalsToLock = 3'd4;

    logic       step_up;
    logic       step_down;
    logic       last_up;
    logic       last_down;
    logic [2:0] reversals;
    logic [2:0] reversals_next;

    trim_search search (
        .clk      (clk),
        .rst_n    (rst_n),
        .cal_en   (cal_en),
        .grant_a  (grant_a),
        .grant_b  (grant_b),
        .load     (load),
        .load_code(load_code),
        .trim_n   (trim_n),
        .code     (code),
        .step_up  (step_up),
        .step_down(step_down)
    );

    // a step against the previous one is a reversal; a cycle without a step breaks the run,
    // so a search held at a rail never locks
    always_comb begin
        reversals_next = 3'd0;
        if ((step_up && last_down) || (step_down && last_up))
            reversals_next = reversals == ReversalsToLock ? reversals : reversals + 3'd1;
    end

    // lock detector; it holds while cal_en is low, and a load clears it
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            last_up   <= 1'b0;
            last_down <= 1'b0;
            reversals <= 3'd0;
            locked    <= 1'b0;
        end else if (cal_en) begin
            last_up   <= step_up;
            last_down <= step_down;
            reversals <= reversals_next;
            locked    <= reversals_next == ReversalsToLock;
        end else if (load) begin
            last_up   <= 1'b0;
            last_down <= 1'b0;
            reversals <= 3'd0;
            locked    <= 1'b0;
        end

endmodule
