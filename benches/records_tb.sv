`timescale 1ns / 1fs

// one die: gouge_trim and ftda_model with its own offset, loaded with StartCode and calibrated
module records_lane #(
    parameter Table = "rtl/ftda_model.tbl",
    parameter Corner = "tt",
    parameter real OffsetNs = 0.0,
    parameter real OffsetCode0Ns = OffsetNs,
    parameter real OffsetCode24Ns = OffsetNs,
    parameter int StartCode = 12,
    parameter int Draw = 0
) (
    input logic clk,
    input logic rst_n,
    input logic cal_en,
    input logic load,
    input logic in1_a,
    input logic in2_a,
    input logic in1_b,
    input logic in2_b,
    input logic report
);

    logic        y_a;
    logic        y_b;
    logic        grant_a;
    logic        grant_b;
    logic [23:0] trim_n;
    logic [4:0]  code;
    logic [4:0]  previous_code;
    logic        locked;

    int cycles = 0;
    int lock_cycle = -1;

    gouge_trim dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .cal_en   (cal_en),
        .grant_a  (grant_a),
        .grant_b  (grant_b),
        .load     (load),
        .load_code(5'(StartCode)),
        .trim_n   (trim_n),
        .code     (code),
        .locked   (locked)
    );

    ftda_model #(.Table(Table), .Corner(Corner), .OffsetNs(OffsetNs), .OffsetCode0Ns(OffsetCode0Ns),
                 .OffsetCode24Ns(OffsetCode24Ns)) model (
        .in1_a  (in1_a),
        .in2_a  (in2_a),
        .in1_b  (in1_b),
        .in2_b  (in2_b),
        .trim_n (trim_n),
        .y_a    (y_a),
        .y_b    (y_b),
        .grant_a(grant_a),
        .grant_b(grant_b)
    );

    // outputs settle 1 ns after the clock
    always @(posedge clk) begin
        previous_code = code;
        #1;
        if (rst_n && cal_en) begin
            cycles++;
            if (lock_cycle < 0 && locked === 1'b1)
                lock_cycle = cycles;
        end
    end

    always @(posedge report)
        $display("records_tb: %0s %0d %0d %.4f %0d %0d %0d", Corner, StartCode, Draw, OffsetNs * 1e3, lock_cycle,
                 code < previous_code ? code : previous_code, code > previous_code ? code : previous_code);

endmodule

module records_tb;

    parameter Table = "rtl/ftda_model.tbl";
    parameter int Draws = 100;
    parameter int Seed = 1;
    parameter real SigmaNs = 1.36e-3;
    parameter real SigmaCode0Ns = SigmaNs;
    parameter real SigmaCode24Ns = SigmaNs;
    parameter int Cycles = 60;

    localparam real LeadNs = 0.020;
    localparam real LaunchNs = 1.280;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic cal_en = 1'b0;
    logic load = 1'b0;
    logic in1_a = 1'b0;
    logic in2_a = 1'b0;
    logic in1_b = 1'b0;
    logic in2_b = 1'b0;
    logic report = 1'b0;

    // splitmix64 of the draw index, so that every die gets its own fixed offset at elaboration
    function automatic real uniform(int index);
        longint unsigned state;
        state = 64'h9e3779b97f4a7c15 * (64'(Seed) * 64'd1000003 + 64'(index) + 64'd1);
        state = (state ^ (state >> 30)) * 64'hbf58476d1ce4e5b9;
        state = (state ^ (state >> 27)) * 64'h94d049bb133111eb;
        state = state ^ (state >> 31);
        return (real'(state >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    // Box-Muller
    function automatic real normal(int index);
        return $sqrt(-2.0 * $ln(uniform(2 * index))) * $cos(6.283185307179586 * uniform(2 * index + 1));
    endfunction

    for (genvar corner = 0; corner < 3; corner++) begin : corners
        localparam Name = corner == 0 ? "tt" : corner == 1 ? "ss_cold" : "ff_hot";
        for (genvar start = 0; start < 3; start++) begin : starts
            for (genvar draw = 0; draw < Draws; draw++) begin : draws
                // one draw a die, scaled by the sigma measured at each code
                localparam real Deviate = normal((corner * 3 + start) * Draws + draw);
                records_lane #(
                    .Table(Table), .Corner(Name), .StartCode(start * 12), .Draw(draw),
                    .OffsetNs(SigmaNs * Deviate), .OffsetCode0Ns(SigmaCode0Ns * Deviate),
                    .OffsetCode24Ns(SigmaCode24Ns * Deviate)
                ) lane (.*);
            end
        end
    end

    task automatic cycle();
        in1_a = 1'b1;
        #(LeadNs) in2_a = 1'b1;
        #(LaunchNs - LeadNs) in1_b = 1'b1;
        #(LeadNs) in2_b = 1'b1;
        #(25.0 - LaunchNs - LeadNs) clk = 1'b1;
        #25 {in1_a, in2_a, in1_b, in2_b} = 4'b0;
        #25 clk = 1'b0;
        #25;
    endtask

    initial begin
        #10 rst_n = 1'b0;
        #10 rst_n = 1'b1;
        #80;

        load = 1'b1;
        cycle();
        load = 1'b0;

        cal_en = 1'b1;
        repeat (Cycles)
            cycle();
        report = 1'b1;
        #1 $finish;
    end

endmodule
