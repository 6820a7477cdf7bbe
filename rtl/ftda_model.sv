`timescale 1ns / 1fs

// one feedback output generator; Tin is t(in2) - t(in1), and every time is in ns
module ftda_model_fog #(
    parameter Table = "ftda_model.tbl",
    parameter Corner = "tt",
    parameter real SkewNs = 0.0,
    parameter real SkewCode0Ns = SkewNs,
    parameter real SkewCode24Ns = SkewNs
) (
    input  wire        in1,
    input  wire        in2,
    input  wire [23:0] trim_n,
    output logic       y
);

    localparam int Points = 5;

    // per code: current ratio G, delay T_Y0 from the midpoint of the input edges, and the
    // least and most delay from the IN2 edge, which clip the line
    real point_code[Points];
    real point_ratio[Points];
    real point_y0[Points];
    real point_early[Points];
    real point_late[Points];

    real  rise1;
    real  rise2;
    real  due;
    logic armed;

    initial begin
        int file;
        int found;
        string line;
        string corner;
        real code, ratio, y0, early, late;

        file = $fopen(Table, "r");
        if (file == 0)
            $fatal(1, "ftda_model: can't open %s", Table);
        found = 0;
        while ($fgets(line, file)) begin
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
                continue;
            if ($sscanf(line, "%s %f %f %f %f %f", corner, code, ratio, y0, early, late) != 6)
                $fatal(1, "ftda_model: unparsed line in %s: %s", Table, line);
            if (corner != Corner)
                continue;
            if (found == Points)
                $fatal(1, "ftda_model: more than %0d codes for %s in %s", Points, Corner, Table);
            if (found > 0 && code <= point_code[found-1])
                $fatal(1, "ftda_model: codes of %s out of order in %s", Corner, Table);
            point_code[found]  = code;
            point_ratio[found] = ratio;
            point_y0[found]    = y0;
            point_early[found] = early;
            point_late[found]  = late;
            found++;
        end
        $fclose(file);
        if (found != Points || point_code[0] != 0 || point_code[Points-1] != 24)
            $fatal(1, "ftda_model: %s holds %0d codes from 0 to 24 for %s, not %0d", Table, found, Corner, Points);
        y = 1'b0;
        armed = 1'b0;
    end

    function automatic int legs_on(input logic [23:0] legs_n);
        legs_on = 0;
        for (int k = 0; k < 24; k++)
            if (legs_n[k] === 1'b0)
                legs_on++;
    endfunction

    function automatic int segment(input real code);
        segment = 0;
        while (segment < Points - 2 && code > point_code[segment+1])
            segment++;
    endfunction

    // each leg takes the same current from I_s, so 1/G is linear in the code
    function automatic real ratio_at(input real code);
        int k;
        real share;
        k = segment(code);
        share = (code - point_code[k]) / (point_code[k+1] - point_code[k]);
        ratio_at = 1.0 / ((1.0 - share) / point_ratio[k] + share / point_ratio[k+1]);
    endfunction

    // T_Y0 and the longest delay go as 1/I_s, so they are linear in G
    function automatic real along_ratio(input real code, input real at_low, input real at_high,
                                        input real ratio_low, input real ratio_high);
        along_ratio = at_low + (ratio_at(code) - ratio_low) * (at_high - at_low) / (ratio_high - ratio_low);
    endfunction

    // A later call moves the edge that an earlier one scheduled. The waiting thread reads the
    // module's due time, because Icarus shows a forked thread the newest frame of an automatic task.
    task automatic schedule(input real at);
        due = at;
        armed = 1'b1;
        fork
            begin
                #(due - $realtime);
                if (armed && due - $realtime < 1e-6)
                    y = 1'b1;
            end
        join_none
    endtask

    function automatic real early_at(input real code);
        int k;
        k = segment(code);
        early_at = point_early[k] + (code - point_code[k]) / (point_code[k+1] - point_code[k])
                 * (point_early[k+1] - point_early[k]);
    endfunction

    // input-referred skew at codes 0, 12 and 24, linear in between
    function automatic real skew_at(input real code);
        skew_at = code <= 12.0 ? SkewCode0Ns + code / 12.0 * (SkewNs - SkewCode0Ns)
                               : SkewNs + (code - 12.0) / 12.0 * (SkewCode24Ns - SkewNs);
    endfunction

    // R discharges from the IN2 edge, so y is never sooner after it than the fast phase alone
    // takes (IN2 well ahead) and never later than the slow phase alone (IN1 well ahead)
    task automatic resolve();
        int k;
        real code, ratio, y0, late, tin, mid, at;

        code  = legs_on(trim_n);
        k     = segment(code);
        ratio = ratio_at(code);
        y0    = along_ratio(code, point_y0[k], point_y0[k+1], point_ratio[k], point_ratio[k+1]);
        late  = along_ratio(code, point_late[k], point_late[k+1], point_ratio[k], point_ratio[k+1]);

        tin = rise2 - rise1;
        mid = (rise1 + rise2) / 2.0;

        at = mid + y0 + (ratio - 0.5) * (tin + skew_at(code));
        if (at < rise2 + early_at(code))
            at = rise2 + early_at(code);
        if (at > rise2 + late)
            at = rise2 + late;
        schedule(at);
    endtask

    always @(posedge in1) begin
        rise1 = $realtime;
        if (in2 === 1'b1 && y !== 1'b1)
            resolve();
    end

    // IN2 alone starts the fast phase, which ends in an edge unless IN1 comes in time
    always @(posedge in2) begin
        rise2 = $realtime;
        if (in1 === 1'b1)
            resolve();
        else
            schedule(rise2 + early_at(legs_on(trim_n)));
    end

    // y falls with the first input, and a rise still to come is dropped
    always @(negedge in1 or negedge in2) begin
        armed = 1'b0;
        y = 1'b0;
    end

endmodule

module ftda_model #(
    parameter Table = "ftda_model.tbl",
    parameter Corner = "tt",
    parameter real OffsetNs = 0.0,
    parameter real OffsetCode0Ns = OffsetNs,
    parameter real OffsetCode24Ns = OffsetNs
) (
    input  wire        in1_a,
    input  wire        in2_a,
    input  wire        in1_b,
    input  wire        in2_b,
    input  wire [23:0] trim_n,
    output logic       y_a,
    output logic       y_b,
    output logic       grant_a,
    output logic       grant_b
);

    // An input-referred offset T_os moves T_Y0 of A by (G - 1/2)·T_os and that of B the other way.
    // OffsetNs holds at mid-code, and codes 0 and 24 have their own, because the offset grows as
    // the trim takes slow current.
    ftda_model_fog #(.Table(Table), .Corner(Corner), .SkewNs(OffsetNs), .SkewCode0Ns(OffsetCode0Ns),
                     .SkewCode24Ns(OffsetCode24Ns)) fog_a (
        .in1(in1_a), .in2(in2_a), .trim_n(trim_n), .y(y_a));

    // fog b sees the input interval with the opposite sign
    ftda_model_fog #(.Table(Table), .Corner(Corner), .SkewNs(-OffsetNs), .SkewCode0Ns(-OffsetCode0Ns),
                     .SkewCode24Ns(-OffsetCode24Ns)) fog_b (
        .in1(in2_b), .in2(in1_b), .trim_n(trim_n), .y(y_b));

    // arbiter: the first rising edge is granted, and a grant falls with its edge
    initial begin
        grant_a = 1'b0;
        grant_b = 1'b0;
    end

    always @(y_a or y_b) begin
        if (!y_a)
            grant_a = 1'b0;
        if (!y_b)
            grant_b = 1'b0;
        if (y_a && !grant_b)
            grant_a = 1'b1;
        if (y_b && !grant_a)
            grant_b = 1'b1;
    end

endmodule
