`timescale 1ns / 1ps

module trim_search_tb;

    localparam int RandomCycles = 2000;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        cal_en = 1'b0;
    logic        grant_a = 1'b0;
    logic        grant_b = 1'b0;
    logic [23:0] trim_n;
    logic [4:0]  code;

    int expected = 12;
    int checks = 0;
    int errors = 0;
    int unknowns = 0;
    int seed = 1;

    trim_search dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .cal_en   (cal_en),
        .grant_a  (grant_a),
        .grant_b  (grant_b),
        .load     (1'b0),
        .load_code(5'd0),
        .trim_n   (trim_n),
        .code     (code),
        .step_up  (),
        .step_down()
    );

    function automatic logic [23:0] thermometer(int value);
        logic [23:0] legs_n;
        for (int k = 0; k < 24; k++)
            legs_n[k] = k >= value;
        return legs_n;
    endfunction

    // compare with the model, and with a fixed code where one is given
    task automatic check(string where, int literal = -1);
        logic unknown;

        // Icarus 13 gets $isunknown of a concatenation wrong inside this task, so each vector is tested alone
        unknown = $isunknown(code) || $isunknown(trim_n);
        checks++;
        unknowns += unknown;
        if (unknown || code !== expected[4:0] || trim_n !== thermometer(expected)
            || (literal >= 0 && expected != literal)) begin
            errors++;
            $display("trim_search_tb: %s at %0d ns: code %0d trim_n %b, expected %0d", where, $time, code,
                     trim_n, literal >= 0 ? literal : expected);
        end
    endtask

    // one 10 ns cycle, inputs applied while clk is low
    task automatic cycle(logic enable, logic up, logic down);
        cal_en  = enable;
        grant_a = up;
        grant_b = down;
        #2 check("inputs alone moved the outputs");

        clk = 1'b1;
        if (rst_n && enable && up && !down && expected < 24)
            expected++;
        else if (rst_n && enable && down && !up && expected > 0)
            expected--;
        #1 check("step");
        #4 clk = 1'b0;
        #3;
    endtask

    task automatic steps(int count, logic enable, logic up, logic down);
        repeat (count)
            cycle(enable, up, down);
    endtask

    // reset pulse between edges, with clk at the given level
    task automatic reset_between_edges(logic level);
        clk = level;
        #1 rst_n = 1'b0;
        expected = 12;
        #1 check("asynchronous reset", 12);
        #1 rst_n = 1'b1;
        clk = 1'b0;
        #1 check("reset released", 12);
    endtask

    initial begin
        // reset at power-up
        #1 rst_n = 1'b0;
        #1 check("power-up reset", 12);
        steps(2, 1'b1, 1'b1, 1'b0);
        check("held in reset", 12);
        rst_n = 1'b1;
        #1 check("reset released", 12);

        // hold while cal_en is low
        steps(3, 1'b0, 1'b1, 1'b0);
        steps(3, 1'b0, 1'b0, 1'b1);
        steps(3, 1'b0, 1'b1, 1'b1);
        check("cal_en low", 12);

        // single steps and holds
        cycle(1'b1, 1'b1, 1'b0);
        check("one up", 13);
        cycle(1'b1, 1'b0, 1'b1);
        check("one down", 12);
        steps(3, 1'b1, 1'b0, 1'b0);
        check("no grant", 12);
        steps(3, 1'b1, 1'b1, 1'b1);
        check("both grants", 12);

        // top end, reached, held and left
        steps(12, 1'b1, 1'b1, 1'b0);
        check("reached 24", 24);
        steps(3, 1'b1, 1'b1, 1'b0);
        check("held at 24", 24);
        cycle(1'b1, 1'b0, 1'b1);
        check("down from 24", 23);
        cycle(1'b1, 1'b1, 1'b0);
        steps(2, 1'b1, 1'b1, 1'b0);
        check("back at 24", 24);

        // bottom end, reached, held and left
        steps(24, 1'b1, 1'b0, 1'b1);
        check("reached 0", 0);
        steps(3, 1'b1, 1'b0, 1'b1);
        check("held at 0", 0);
        cycle(1'b1, 1'b1, 1'b0);
        check("up from 0", 1);
        cycle(1'b1, 1'b0, 1'b1);
        steps(2, 1'b1, 1'b0, 1'b1);
        check("back at 0", 0);
        steps(3, 1'b0, 1'b0, 1'b1);
        check("cal_en low at 0", 0);

        // asynchronous reset in either clock phase
        steps(5, 1'b1, 1'b1, 1'b0);
        check("before reset", 5);
        reset_between_edges(1'b1);
        steps(15, 1'b1, 1'b1, 1'b0);
        check("before reset", 24);
        reset_between_edges(1'b0);
        cycle(1'b1, 1'b0, 1'b1);
        check("step after reset", 11);

        // seeded random inputs with occasional resets
        repeat (RandomCycles) begin
            if ($unsigned($random(seed)) % 64 == 0)
                reset_between_edges($random(seed));
            else
                cycle($unsigned($random(seed)) % 8 != 0, $random(seed), $random(seed));
        end

        if (errors == 0)
            $display("trim_search_tb: PASS (%0d checks, %0d unknown)", checks, unknowns);
        else
            $display("trim_search_tb: FAIL (%0d errors in %0d checks, %0d unknown)", errors, checks, unknowns);
        $finish;
    end

endmodule
