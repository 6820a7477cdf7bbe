`timescale 1ns / 1fs

// generator A alone at code 12: the delay of y_a after in2_a, in ns, one line a pair
module window_tb;

    logic        in1 = 1'b0;
    logic        in2 = 1'b0;
    logic [23:0] trim_n;
    wire         y_a, y_b, grant_a, grant_b;
    real         rise2, rise_y;
    real         tins_ns[6] = '{-3.0, -1.0, -0.05, 0.0, 0.05, 1.0};

    ftda_model #(.Table("ftda_model.tbl"), .Corner("tt")) dut (
        .in1_a(in1), .in2_a(in2), .in1_b(1'b0), .in2_b(1'b0), .trim_n(trim_n),
        .y_a(y_a), .y_b(y_b), .grant_a(grant_a), .grant_b(grant_b));

    always @(posedge y_a) rise_y = $realtime;
    always @(posedge in2) rise2 = $realtime;

    initial begin
        for (int k = 0; k < 24; k++)
            trim_n[k] = k < 12 ? 1'b0 : 1'b1;
        $display("tin delay");
        foreach (tins_ns[t]) begin
            #100;
            rise_y = -1.0;
            if (tins_ns[t] >= 0.0) begin
                in1 = 1'b1;
                #(tins_ns[t]) in2 = 1'b1;
            end else begin
                in2 = 1'b1;
                #(-tins_ns[t]) in1 = 1'b1;
            end
            #50;
            $display("%.4f %.6f", tins_ns[t], rise_y < 0.0 ? -1.0 : rise_y - rise2);
            in1 = 1'b0;
            in2 = 1'b0;
        end
    end

endmodule
