`timescale 1ns / 1ps

// Runs a table of TDC words through codelock_tdc_norm, one reference cycle a row.
// Usage: vvp decode_table.vvp +table=IN +out=OUT +d=D +k=K +zero=OCTANT
//        vvp decode_table.vvp +cal +table=IN
// D and K are in eighths of a step. Each run is decoded from reset in file order, and
// a word that is not decoded is written with error 0 and valid 0. With +cal the runs
// d, k1 and k2 (sixteen rows each) go through the decoder's calibration, and the
// results are printed as "d_cal = N", "k_cal = N" and "zero_octant = N".
module decode_table;

    `include "tdc_norm_harness.svh"

    localparam string HEADER = "run offset_ps c0 c1 c2 c3 c4 c5 c6 c7 fine div_s0 div_s1 done";

    // header tokens must match exactly
    function automatic bit header_matches(input string text);
        string w0, w1, w2, w3, w4, w5, w6, w7, w8, w9, w10, w11, w12, w13, w14;
        int    fields;
        fields = $sscanf(text, "%s %s %s %s %s %s %s %s %s %s %s %s %s %s %s",
                         w0, w1, w2, w3, w4, w5, w6, w7, w8, w9, w10, w11, w12, w13, w14);
        return fields == 14 && {w0, " ", w1, " ", w2, " ", w3, " ", w4, " ", w5, " ", w6, " ",
                                w7, " ", w8, " ", w9, " ", w10, " ", w11, " ", w12, " ", w13} == HEADER;
    endfunction

    function automatic int count_fine(input string token, input int line_number);
        int ones = 0;
        if (token.len() == 40) begin
            for (int i = 0; i < 40; i++) begin
                if (token[i] == "1")
                    ones++;
                else if (token[i] != "0")
                    $fatal(1, "line %0d: fine '%s' is not a thermometer", line_number, token);
            end
        end else begin
            for (int i = 0; i < token.len(); i++)
                if (token[i] < "0" || token[i] > "9")
                    $fatal(1, "line %0d: fine '%s' is neither a count nor a thermometer",
                           line_number, token);
            ones = token.atoi();
            if (token.len() == 0 || ones > 40)
                $fatal(1, "line %0d: fine count '%s' out of range", line_number, token);
        end
        return ones;
    endfunction

    function automatic logic to_bit(input int value, input string column, input int line_number);
        if (value != 0 && value != 1)
            $fatal(1, "line %0d: %s is %0d, not 0 or 1", line_number, column, value);
        return value[0];
    endfunction

    function automatic int plusarg_int(input string name, input int low, input int high);
        int value;
        if (!$value$plusargs({name, "=%d"}, value))
            $fatal(1, "no +%s=N", name);
        if (value < low || value > high)
            $fatal(1, "+%s=%0d is outside %0d to %0d", name, value, low, high);
        return value;
    endfunction

    // parsed rows
    string      runs[$];
    real        offsets[$];
    logic [7:0] coarse_rows[$];
    int         ones_rows[$];
    logic [1:0] div_rows[$];
    logic       done_rows[$];

    task automatic read_table(input string path);
        int    table_file;
        string line;
        int    line_number;

        table_file = $fopen(path, "r");
        if (table_file == 0)
            $fatal(1, "cannot open table %s", path);

        if ($fgets(line, table_file) == 0 || !header_matches(line))
            $fatal(1, "%s: header must read '%s'", path, HEADER);
        line_number = 1;

        // every row is checked before any decoding
        while ($fgets(line, table_file) != 0) begin
            string run;
            real   offset;
            int    c0, c1, c2, c3, c4, c5, c6, c7;
            string fine_token;
            string extra;
            string first;
            int    div0;
            int    div1;
            int    done_value;
            int    fields;

            line_number++;
            if ($sscanf(line, "%s", first) < 1)
                continue;

            extra = "";
            fields = $sscanf(line, "%s %f %d %d %d %d %d %d %d %d %s %d %d %d %s", run, offset,
                             c0, c1, c2, c3, c4, c5, c6, c7,
                             fine_token, div0, div1, done_value, extra);
            if (fields != 14)
                $fatal(1, "%s line %0d: expected 14 fields: %s", path, line_number, line);

            runs.push_back(run);
            offsets.push_back(offset);
            coarse_rows.push_back({to_bit(c7, "c7", line_number), to_bit(c6, "c6", line_number),
                                   to_bit(c5, "c5", line_number), to_bit(c4, "c4", line_number),
                                   to_bit(c3, "c3", line_number), to_bit(c2, "c2", line_number),
                                   to_bit(c1, "c1", line_number), to_bit(c0, "c0", line_number)});
            ones_rows.push_back(count_fine(fine_token, line_number));
            div_rows.push_back({to_bit(div1, "div_s1", line_number), to_bit(div0, "div_s0", line_number)});
            done_rows.push_back(to_bit(done_value, "done", line_number));
        end
        $fclose(table_file);

        if (runs.size() == 0)
            $fatal(1, "%s has no rows", path);
    endtask

    task automatic apply_row(input int row);
        coarse = coarse_rows[row];
        fine   = 40'((41'd1 << ones_rows[row]) - 41'd1);
        div_s  = div_rows[row];
        done   = done_rows[row];
        #1;
    endtask

    // normal mode
    task automatic decode(input string table_path);
        string out_path;
        int    out_file;
        int    run_count = 0;

        if (!$value$plusargs("out=%s", out_path))
            $fatal(1, "no +out=FILE");
        d_cal       = 9'(plusarg_int("d", 8, 312));
        k_cal       = 9'(plusarg_int("k", 32, 320));
        zero_octant = 3'(plusarg_int("zero", 0, 7));

        read_table(table_path);

        out_file = $fopen(out_path, "w");
        if (out_file == 0)
            $fatal(1, "cannot write %s", out_path);
        $fdisplay(out_file, "run offset_ps err_steps valid err_eighths inside");

        for (int row = 0; row < runs.size(); row++) begin
            int eighths;
            if (row == 0 || runs[row] != runs[row - 1]) begin
                reset_decoder();
                run_count++;
            end
            apply_row(row);
            eighths = valid ? int'(error) : 0;
            $fdisplay(out_file, "%s %g %.3f %0d %0d %0d", runs[row], offsets[row], eighths / 8.0,
                      valid, eighths, valid && in_vernier);
            take_word();
        end

        $fclose(out_file);
        $display("decode_table: %0d rows in %0d runs, D = %0d/8, K = %0d/8, zero octant %0d, written to %s",
                 runs.size(), run_count, d_cal, k_cal, zero_octant, out_path);
    endtask

    // calibration mode
    task automatic calibrate(input string table_path);
        string names[3] = '{"d", "k1", "k2"};
        int    rows_of[3] = '{0, 0, 0};

        d_cal       = 9'd160;
        k_cal       = 9'd136;
        zero_octant = 3'd0;

        read_table(table_path);

        foreach (runs[row]) begin
            int known = 0;
            foreach (names[m])
                if (runs[row] == names[m]) begin
                    rows_of[m]++;
                    known = 1;
                end
            if (!known)
                $fatal(1, "%s: run '%s' is none of d, k1 and k2", table_path, runs[row]);
        end
        foreach (names[m])
            if (rows_of[m] != 16)
                $fatal(1, "%s: run %s has %0d rows, not 16", table_path, names[m], rows_of[m]);

        reset_decoder();
        foreach (names[m]) begin
            done = 1'b0;
            start_run(2'(m + 1));
            foreach (runs[row])
                if (runs[row] == names[m]) begin
                    if (!done_rows[row])
                        $fatal(1, "%s: run %s has a word without done", table_path, names[m]);
                    apply_row(row);
                    take_word();
                end
        end
        end_run();
        take_word();

        if (!cal_done)
            $fatal(1, "calibration did not finish");
        if (!cal_valid)
            $fatal(1, {"calibration refused: D words inside %0b, K1 inside %0b, K2 inside %0b, ",
                       "K sum %0d (64 to 640), route offset sum %0d (under half of K), ",
                       "D octants %b around %0d"},
                   norm.cal.inside_d, norm.cal.inside_k1, norm.cal.inside_k2, norm.cal.k_sum,
                   norm.cal.offset_sum, norm.cal.octants_seen, norm.cal.majority);

        $display("d_cal = %0d", measured_d);
        $display("k_cal = %0d", measured_k);
        $display("zero_octant = %0d", measured_zero);
    endtask

    initial begin
        string table_path;

        if (!$value$plusargs("table=%s", table_path))
            $fatal(1, "no +table=FILE");

        if ($test$plusargs("cal"))
            calibrate(table_path);
        else
            decode(table_path);
        $finish;
    end

endmodule
