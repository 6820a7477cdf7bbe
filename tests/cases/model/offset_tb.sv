`timescale 1ns / 1fs

// pairs at Tin = 0 into a model with an offset that differs at codes 0, 12 and 24
module offset_tb;

    logic        in1 = 1'b0;
    logic        in2 = 1'b0;
    logic [23:0] trim_n = '1;
    wire         y_a, y_b, grant_a, grant_b;
    real         rise_a, rise_b;
    int          codes[5] = '{0, 6, 12, 18, 24};

    ftda_model #(.Table("ftda_model.tbl"), .Corner("tt"), .OffsetNs(0.001), .OffsetCode0Ns(0.0005),
                 .OffsetCode24Ns(0.002)) dut (
        .in1_a(in1), .in2_a(in2), .in1_b(in1), .in2_b(in2), .trim_n(trim_n),
        .y_a(y_a), .y_b(y_b), .grant_a(grant_a), .grant_b(grant_b));

    always @(posedge y_a) rise_a = $realtime;
    always @(posedge y_b) rise_b = $realtime;

    initial begin
        $display("code interval");
        foreach (codes[c]) begin
            for (int k = 0; k < 24; k++)
                trim_n[k] = k < codes[c] ? 1'b0 : 1'b1;
            #100;
            {in1, in2} = 2'b11;
            #50;
            $display("%0d %.12e", codes[c], (rise_a - rise_b) * 1e-9);
            {in1, in2} = 2'b00;
        end
    end

endmodule
