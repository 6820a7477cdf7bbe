`timescale 1ns / 1ps

module trim_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cal_en,
    input  logic        grant_a,
    input  logic        grant_b,
    input  logic        load,
    input  logic [4:0]  load_code,
    output logic [23:0] trim_n,
    output logic [4:0]  code,
    output logic        step_up,
    output logic        step_down
);

    localparam int Legs = 24;
    localparam logic [4:0] CodeMid = 5'd12;
    localparam logic [4:0] CodeMax = 5'd24;
    localparam logic [Legs-1:0] TrimMid = {Legs{1'b1}} << CodeMid;

    logic [4:0]  code_next;
    logic [23:0] trim_n_next;

    // one step a cycle, none at the rails or with neither or both grants
    assign step_up   = cal_en && grant_a && !grant_b && code < CodeMax;
    assign step_down = cal_en && grant_b && !grant_a && code > 5'd0;

    // next code
    always_comb begin
        code_next = code;
        if (step_up)
            code_next = code + 5'd1;
        else if (step_down)
            code_next = code - 5'd1;
        else if (!cal_en && load)
            code_next = load_code > CodeMax ? CodeMax : load_code;
    end

    // thermometer decode, leg k on when k < code
    always_comb
        for (int k = 0; k < Legs; k++)
            trim_n_next[k] = !(k < code_next);

    // trim_n is decoded ahead of the register so that the legs switch on the clock edge, free of decoder glitches
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            code   <= CodeMid;
            trim_n <= TrimMid;
        end else begin
            code   <= code_next;
            trim_n <= trim_n_next;
        end

endmodule
