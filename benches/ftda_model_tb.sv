`timescale 1ns / 1fs

// edge pairs into the timed model, one line of edge times in seconds a pair
module ftda_model_tb #(
    parameter Table = "ftda_model.tbl",
    parameter Corner = "tt"
);

    logic        in1 = 1'b0;
    logic        in2 = 1'b0;
    logic [23:0] trim_n = '1;
    wire         y_a, y_b, grant_a, grant_b;
    real         rise_a, rise_b;
    int          codes[3] = '{0, 12, 24};
    real         tins_ps[2] = '{-20.0, 20.0};

    // both pairs tied together, as in use
    ftda_model #(.Table(Table), .Corner(Corner)) dut (
        .in1_a(in1), .in2_a(in2), .in1_b(in1), .in2_b(in2), .trim_n(trim_n),
        .y_a(y_a), .y_b(y_b), .grant_a(grant_a), .grant_b(grant_b));

    always @(posedge y_a) rise_a = $realtime;
    always @(posedge y_b) rise_b = $realtime;

    // a missing edge is written as -1, which the bench script rejects
    function automatic real seconds(input real rise, input real start);
        seconds = rise < start ? -1.0 : rise * 1e-9;
    endfunction

    task automatic pair(input int code, input real tin_ps);
        real start;
        for (int k = 0; k < 24; k++)
            trim_n[k] = k < code ? 1'b0 : 1'b1;
        #100;
        start = $realtime;
        rise_a = -1.0;
        rise_b = -1.0;
        if (tin_ps >= 0.0) begin
            in1 = 1'b1;
            #(tin_ps / 1000.0) in2 = 1'b1;
        end else begin
            in2 = 1'b1;
            #(-tin_ps / 1000.0) in1 = 1'b1;
        end
        #50;
        $display("%0d %.6e %.12e %.12e", code, tin_ps * 1e-12, seconds(rise_a, start), seconds(rise_b, start));
        in1 = 1'b0;
        in2 = 1'b0;
    endtask

    initial begin
        $display("code tin t_ya t_yb");
        foreach (codes[c])
            foreach (tins_ps[t])
                pair(codes[c], tins_ps[t]);
    end

endmodule
