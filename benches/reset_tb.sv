`timescale 1ns / 1ps

// one gouge_trim whose inputs are unknown (Drive 0), random levels (1) or random levels and
// unknowns (2) before reset; rst_n falls at ResetAtNs into the fourth cycle
module reset_unit #(
    parameter int Drive = 0,
    parameter real ResetAtNs = 10.0,
    parameter int Seed = 1
) ();

    localparam logic [23:0] TrimMid = {24{1'b1}} << 12;

    logic        clk;
    logic        rst_n;
    logic        cal_en;
    logic        grant_a;
    logic        grant_b;
    logic        load;
    logic [4:0]  load_code;
    logic [23:0] trim_n;
    logic [4:0]  code;
    logic        locked;

    int checks = 0;
    int unknown_bits = 0;
    int wrong = 0;
    int unknown_before = 0;
    int seed = Seed;
    bit scrambling = 1'b1;
    bit done = 1'b0;

    gouge_trim dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .cal_en   (cal_en),
        .grant_a  (grant_a),
        .grant_b  (grant_b),
        .load     (load),
        .load_code(load_code),
        .trim_n   (trim_n),
        .code     (code),
        .locked   (locked)
    );

    function automatic logic level(bit may_be_unknown);
        if (Drive == 0 && may_be_unknown)
            return 1'bx;
        if (Drive == 2 && may_be_unknown && $unsigned($random(seed)) % 3 == 0)
            return 1'bx;
        return $random(seed);
    endfunction

    function automatic int unknown_count();
        int count;
        count = 0;
        for (int k = 0; k < 24; k++)
            count += trim_n[k] !== 1'b0 && trim_n[k] !== 1'b1;
        for (int k = 0; k < 5; k++)
            count += code[k] !== 1'b0 && code[k] !== 1'b1;
        count += locked !== 1'b0 && locked !== 1'b1;
        return count;
    endfunction

    // every output bit known, and in the reset state where it must be
    task automatic check(string where, bit reset_state);
        int count;
        count = unknown_count();
        checks++;
        unknown_bits += count;
        if (count > 0)
            $display("reset_tb: UNKNOWN drive %0d reset at %0.0f ns: %0d bits %s at %0.0f ns, trim_n %b code %b locked %b",
                     Drive, ResetAtNs, count, where, $realtime, trim_n, code, locked);
        if (reset_state && (trim_n !== TrimMid || code !== 5'd12 || locked !== 1'b0)) begin
            wrong++;
            $display("reset_tb: WRONG drive %0d reset at %0.0f ns: %s at %0.0f ns, trim_n %b code %b locked %b",
                     Drive, ResetAtNs, where, $realtime, trim_n, code, locked);
        end
    endtask

    // clock of 100 ns, rising at 25 ns
    initial begin
        clk = Drive == 0 ? 1'bx : 1'b0;
        repeat (12) begin
            #25 clk = 1'b1;
            #50 clk = 1'b0;
            #25;
        end
    end

    // inputs other than clk and rst_n, every 10 ns
    initial begin
        while (scrambling) begin
            cal_en = level(1'b1);
            load = level(1'b1);
            load_code = {level(1'b1), level(1'b1), level(1'b1), level(1'b1), level(1'b1)};
            grant_a = level(1'b1);
            grant_b = level(1'b1);
            #10;
        end
    end

    task automatic wait_until(real at_ns);
        #(at_ns - $realtime);
    endtask

    initial begin
        rst_n = Drive == 0 ? 1'bx : 1'b1;

        // reset asserted with the inputs still scrambled, and held over two clock edges
        wait_until(299.0 + ResetAtNs);
        unknown_before = unknown_count();
        #1 rst_n = 1'b0;
        #1 check("just after rst_n fell", 1'b1);
        wait_until(426.0);
        check("in reset, after a clock edge", 1'b1);
        wait_until(526.0);
        check("in reset, after a second clock edge", 1'b1);

        // released with calibration off and no load, grants and load_code still scrambled
        wait_until(540.0);
        force cal_en = 1'b0;
        force load = 1'b0;
        wait_until(550.0);
        rst_n = 1'b1;
        for (int cycle = 6; cycle < 9; cycle++) begin
            wait_until(cycle * 100.0 + 26.0);
            check("held after release, grants unknown", 1'b1);
        end

        // every input at a defined level, calibrating and loading at random
        wait_until(895.0);
        scrambling = 1'b0;
        release cal_en;
        release load;
        for (int cycle = 9; cycle < 12; cycle++) begin
            wait_until(cycle * 100.0);
            cal_en = $random(seed);
            load = $random(seed);
            load_code = $random(seed);
            grant_a = $random(seed);
            grant_b = $random(seed);
            wait_until(cycle * 100.0 + 26.0);
            check("after a clock edge with defined inputs", 1'b0);
        end
        done = 1'b1;
    end

endmodule

module reset_tb;

    localparam int Phases = 4;

    // rst_n falls before the clock edge, on it, while the clock is high and after it falls
    for (genvar drive = 0; drive < 3; drive++) begin : driven
        for (genvar phase = 0; phase < Phases; phase++) begin : at
            localparam real ResetAtNs = phase == 0 ? 10.0 : phase == 1 ? 25.0 : phase == 2 ? 40.0 : 80.0;
            reset_unit #(.Drive(drive), .ResetAtNs(ResetAtNs), .Seed(1 + drive * Phases + phase)) unit ();
        end
    end

    initial begin
        int checks;
        int unknown_bits;
        int wrong;
        int unknown_before;

        checks = 0;
        unknown_bits = 0;
        wrong = 0;
        unknown_before = 0;
        #2000;
        `define RESET_UNIT(d, p) \
            if (!driven[d].at[p].unit.done) $display("reset_tb: UNFINISHED drive %0d phase %0d", d, p); \
            checks += driven[d].at[p].unit.checks; \
            unknown_bits += driven[d].at[p].unit.unknown_bits; \
            wrong += driven[d].at[p].unit.wrong; \
            unknown_before += driven[d].at[p].unit.unknown_before;
        `RESET_UNIT(0, 0) `RESET_UNIT(0, 1) `RESET_UNIT(0, 2) `RESET_UNIT(0, 3)
        `RESET_UNIT(1, 0) `RESET_UNIT(1, 1) `RESET_UNIT(1, 2) `RESET_UNIT(1, 3)
        `RESET_UNIT(2, 0) `RESET_UNIT(2, 1) `RESET_UNIT(2, 2) `RESET_UNIT(2, 3)
        $display("reset_tb: %0d checks, %0d unknown output bits, %0d wrong, %0d unknown before reset",
                 checks, unknown_bits, wrong, unknown_before);
        $finish;
    end

endmodule
