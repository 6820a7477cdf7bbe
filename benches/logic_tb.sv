`timescale 1ns / 1fs

// one gouge_trim closing the loop around one ftda_model; RailCode -1 runs the calibration
// checks, 0 or 24 the search driven to that rail by OffsetNs
module logic_lane #(
    parameter Table = "rtl/ftda_model.tbl",
    parameter Corner = "tt",
    parameter int RailCode = -1,
    parameter real OffsetNs = 0.0
) ();

    localparam real LeadNs = 0.020;
    localparam real LaunchNs = 1.280;
    localparam int CodeMid = 12;
    localparam int CodeMax = 24;
    localparam int LockBudget = 20;
    localparam int Points = 5;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        cal_en = 1'b0;
    logic        load = 1'b0;
    logic [4:0]  load_code = 5'd0;
    logic        in1_a = 1'b0;
    logic        in2_a = 1'b0;
    logic        in1_b = 1'b0;
    logic        in2_b = 1'b0;
    logic        y_a;
    logic        y_b;
    logic        grant_a;
    logic        grant_b;
    logic [23:0] trim_n;
    logic [4:0]  code;
    logic        locked;

    int checks = 0;
    int failures = 0;
    int unknowns = 0;
    bit done = 1'b0;

    // reference state from the specification of the search and the lock detector
    int expected_code = CodeMid;
    int last_step = 0;
    int reversals = 0;
    bit expected_locked = 1'b0;

    real table_code[Points];
    real table_ratio[Points];
    int  cycles = 0;
    int  low_code;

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

    ftda_model #(.Table(Table), .Corner(Corner), .OffsetNs(OffsetNs)) model (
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

    function automatic string name();
        return $sformatf("%0s %0s", Corner, RailCode < 0 ? "centred" : RailCode == 0 ? "rail_low" : "rail_high");
    endfunction

    task automatic expect_that(bit condition, string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("logic_tb: FAIL %s: %s at %0.2f ns, code %0d locked %b", name(), what, $realtime, code, locked);
        end
    endtask

    // table read

    task automatic read_table();
        int file;
        int found;
        string line;
        string corner;
        real point_code, ratio, y0, early, late;

        found = 0;
        file = $fopen(Table, "r");
        expect_that(file != 0, $sformatf("table %s opens", Table));
        if (file == 0)
            return;
        while ($fgets(line, file)) begin
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
                continue;
            if ($sscanf(line, "%s %f %f %f %f %f", corner, point_code, ratio, y0, early, late) != 6 || corner != Corner)
                continue;
            if (found < Points) begin
                table_code[found] = point_code;
                table_ratio[found] = ratio;
            end
            found++;
        end
        $fclose(file);
        expect_that(found == Points, $sformatf("table holds %0d codes for %s", Points, Corner));
    endtask

    // each leg takes the same share of I_s, so 1/ratio is linear in the code between points
    function automatic real gain_at(int at);
        int k;
        real share;
        k = 0;
        while (k < Points - 2 && at > table_code[k+1])
            k++;
        share = (at - table_code[k]) / (table_code[k+1] - table_code[k]);
        return 1.0 / ((1.0 - share) / table_ratio[k] + share / table_ratio[k+1]) - 0.5;
    endfunction

    // y_a leads while 2·G·(lead + offset) < launch
    function automatic real lock_gain();
        return LaunchNs / (2.0 * (LeadNs + OffsetNs));
    endfunction

    function automatic logic [23:0] thermometer(int value);
        logic [23:0] legs_n;
        for (int k = 0; k < 24; k++)
            legs_n[k] = k >= value;
        return legs_n;
    endfunction

    // reference

    task automatic reference_reset();
        expected_code = CodeMid;
        last_step = 0;
        reversals = 0;
        expected_locked = 1'b0;
    endtask

    // inputs as sampled on the rising clock edge
    task automatic reference_clock();
        int step;
        if (!rst_n) begin
            reference_reset();
        end else if (cal_en) begin
            step = 0;
            if (grant_a === 1'b1 && grant_b === 1'b0 && expected_code < CodeMax)
                step = 1;
            else if (grant_b === 1'b1 && grant_a === 1'b0 && expected_code > 0)
                step = -1;
            expected_code += step;
            reversals = step != 0 && step == -last_step ? (reversals < 4 ? reversals + 1 : 4) : 0;
            last_step = step;
            expected_locked = reversals == 4;
        end else if (load) begin
            expected_code = load_code > CodeMax ? CodeMax : load_code;
            last_step = 0;
            reversals = 0;
            expected_locked = 1'b0;
        end
    endtask

    // Icarus 13 gets $isunknown of a concatenation wrong inside a task, so each vector is tested alone
    task automatic compare(string where);
        bit unknown;
        unknown = $isunknown(code) || $isunknown(trim_n) || $isunknown(locked);
        checks++;
        unknowns += unknown;
        if (unknown || code !== expected_code[4:0] || trim_n !== thermometer(expected_code)
            || locked !== expected_locked) begin
            failures++;
            $display("logic_tb: FAIL %s: %s at %0.2f ns, code %0d trim_n %b locked %b, expected code %0d locked %b",
                     name(), where, $realtime, code, trim_n, locked, expected_code, expected_locked);
        end
    endtask

    // stimulus

    // one 100 ns calibration cycle: pair at 0, clock at 25, inputs fall at 50, clock falls at 75
    task automatic cycle(bit launch = 1'b1);
        if (launch) begin
            in1_a = 1'b1;
            #(LeadNs) in2_a = 1'b1;
            #(LaunchNs - LeadNs) in1_b = 1'b1;
            #(LeadNs) in2_b = 1'b1;
            #(20.0 - LaunchNs - LeadNs);
        end else begin
            #20;
        end
        if (launch)
            expect_that((grant_a === 1'b1 && grant_b === 1'b0) || (grant_a === 1'b0 && grant_b === 1'b1),
                        "one grant after the pair");
        else
            expect_that(grant_a === 1'b0 && grant_b === 1'b0, "no grant without a pair");

        #5 reference_clock();
        clk = 1'b1;
        if (rst_n && cal_en)
            cycles++;
        #1 compare("after the clock");

        #24 {in1_a, in2_a, in1_b, in2_b} = 4'b0;
        #25 clk = 1'b0;
        #25;
    endtask

    // a cycle with rst_n pulsed low for 40 ns from at_ns
    task automatic cycle_with_reset(real at_ns);
        fork
            cycle();
            begin
                #(at_ns) rst_n = 1'b0;
                reference_reset();
                #1 compare("asynchronous reset");
                #39 rst_n = 1'b1;
            end
        join
    endtask

    // cycles with cal_en high until locked rises, count limited
    task automatic calibrate(int limit, output int took);
        cal_en = 1'b1;
        cycles = 0;
        while (!(locked === 1'b1) && cycles < limit)
            cycle();
        took = locked === 1'b1 ? cycles : -1;
    endtask

    task automatic load_code_now(int value);
        cal_en = 1'b0;
        load = 1'b1;
        load_code = value[4:0];
        cycle();
        load = 1'b0;
    endtask

    // the locked pair must straddle the gain-32 point of this corner
    task automatic expect_lock_pair(string where);
        int previous;
        previous = code;
        cycle();
        expect_that(locked === 1'b1, {where, ": locked stays high while dithering"});
        expect_that((previous == low_code && code == low_code + 1) || (code == low_code && previous == low_code + 1),
                    $sformatf("%s: dither %0d and %0d, expected %0d and %0d", where, previous, code, low_code, low_code + 1));
    endtask

    task automatic centred();
        int took;
        int held;

        expect_that(gain_at(0) < lock_gain() && gain_at(CodeMax) >= lock_gain(),
                    $sformatf("gain %.1f to %.1f s/s crosses %.1f in the table", gain_at(0), gain_at(CodeMax), lock_gain()));
        low_code = 0;
        while (low_code < CodeMax - 1 && gain_at(low_code + 1) < lock_gain())
            low_code++;

        // from mid-code
        calibrate(2 * LockBudget, took);
        $display("logic_tb: %s locked after %0d cycles at %0d, gain %.2f and %.2f s/s at codes %0d and %0d",
                 name(), took, code, gain_at(low_code), gain_at(low_code + 1), low_code, low_code + 1);
        expect_that(took >= 0 && took <= LockBudget, $sformatf("lock from mid-code within %0d cycles, took %0d", LockBudget, took));
        repeat (4)
            expect_lock_pair("from mid-code");

        // hold with cal_en low, then resume
        cal_en = 1'b0;
        held = code;
        repeat (5) begin
            cycle();
            expect_that(code == held && locked === 1'b1, "code and lock held while cal_en is low");
        end
        cal_en = 1'b1;
        expect_lock_pair("resumed after the hold");

        // a cycle with no pair, so neither grant
        held = code;
        cycle(1'b0);
        expect_that(code == held, "code held without a grant");
        expect_that(locked === 1'b0, "lock broken by a cycle without a step");
        calibrate(5, took);
        expect_that(took >= 0, "relock within five cycles after the missing pair");
        expect_lock_pair("after the missing pair");

        // loads, clipped above 24, ignored while cal_en is high
        load_code_now(5);
        expect_that(code == 5 && locked === 1'b0, "load of 5 clears the lock");
        load_code_now(31);
        expect_that(code == CodeMax, "load of 31 clipped to 24");
        load_code_now(25);
        expect_that(code == CodeMax, "load of 25 clipped to 24");
        load_code_now(0);
        expect_that(code == 0, "load of 0");
        cal_en = 1'b1;
        load = 1'b1;
        load_code = 5'd20;
        cycle(1'b0);
        expect_that(code == 0, "load ignored while cal_en is high, no step");
        cycle();
        load = 1'b0;
        expect_that(code <= 1, "load ignored while cal_en is high, one step");

        // from both ends
        calibrate(2 * CodeMax, took);
        expect_that(took >= 0, "lock from code 0");
        expect_lock_pair("from code 0");
        load_code_now(CodeMax);
        calibrate(2 * CodeMax, took);
        expect_that(took >= 0, "lock from code 24");
        expect_lock_pair("from code 24");

        // reset while locked, before the clock with a grant up, and while the clock is high
        cycle_with_reset(10.0);
        expect_that(code == CodeMid && locked === 1'b0, "reset held over the clock edge");
        calibrate(2 * LockBudget, took);
        expect_that(took >= 0 && took <= LockBudget, "lock within the budget after a reset");
        cycle_with_reset(40.0);
        expect_that(code == CodeMid && locked === 1'b0, "reset with the clock high");
        cycle();
        expect_that(code != CodeMid, "search steps after the reset");
    endtask

    task automatic railed();
        expect_that(RailCode == 0 ? gain_at(0) > lock_gain() : gain_at(CodeMax) < lock_gain(),
                    $sformatf("offset %.1f ps puts the lock gain %.1f s/s outside %.1f to %.1f", OffsetNs * 1e3,
                              lock_gain(), gain_at(0), gain_at(CodeMax)));
        cal_en = 1'b1;
        cycles = 0;
        repeat (CodeMid + 3 * 4) begin
            cycle();
            expect_that(locked === 1'b0, "no lock on the way to a rail or at it");
        end
        expect_that(code == RailCode, $sformatf("search held at code %0d", RailCode));
        $display("logic_tb: %s held at %0d after %0d cycles, offset %.1f ps", name(), code, cycles, OffsetNs * 1e3);
    endtask

    initial begin
        read_table();

        // power-up reset between clock edges
        #10 rst_n = 1'b0;
        reference_reset();
        #1 compare("power-up reset");
        #10 rst_n = 1'b1;
        #79;

        if (RailCode < 0)
            centred();
        else
            railed();
        done = 1'b1;
    end

endmodule

module logic_tb;

    parameter Table = "rtl/ftda_model.tbl";

    // lock gains of 12.8 and 128 s/s, far outside any trim range, to rail the search down and up
    parameter real RailLowOffsetNs = 0.030;
    parameter real RailHighOffsetNs = -0.015;

    for (genvar i = 0; i < 3; i++) begin : corner
        localparam Name = i == 0 ? "tt" : i == 1 ? "ss_cold" : "ff_hot";
        logic_lane #(.Table(Table), .Corner(Name)) centred ();
        logic_lane #(.Table(Table), .Corner(Name), .RailCode(0), .OffsetNs(RailLowOffsetNs)) rail_low ();
        logic_lane #(.Table(Table), .Corner(Name), .RailCode(24), .OffsetNs(RailHighOffsetNs)) rail_high ();
    end

    // lanes run concurrently and finish by their own count of cycles
    initial begin
        int checks;
        int failures;
        int unknowns;

        wait (corner[0].centred.done && corner[0].rail_low.done && corner[0].rail_high.done
              && corner[1].centred.done && corner[1].rail_low.done && corner[1].rail_high.done
              && corner[2].centred.done && corner[2].rail_low.done && corner[2].rail_high.done);

        checks = corner[0].centred.checks + corner[0].rail_low.checks + corner[0].rail_high.checks
               + corner[1].centred.checks + corner[1].rail_low.checks + corner[1].rail_high.checks
               + corner[2].centred.checks + corner[2].rail_low.checks + corner[2].rail_high.checks;
        failures = corner[0].centred.failures + corner[0].rail_low.failures + corner[0].rail_high.failures
                 + corner[1].centred.failures + corner[1].rail_low.failures + corner[1].rail_high.failures
                 + corner[2].centred.failures + corner[2].rail_low.failures + corner[2].rail_high.failures;
        unknowns = corner[0].centred.unknowns + corner[0].rail_low.unknowns + corner[0].rail_high.unknowns
                 + corner[1].centred.unknowns + corner[1].rail_low.unknowns + corner[1].rail_high.unknowns
                 + corner[2].centred.unknowns + corner[2].rail_low.unknowns + corner[2].rail_high.unknowns;
        $display("logic_tb: %0d checks, %0d failures, %0d unknown", checks, failures, unknowns);
        $finish;
    end

endmodule
