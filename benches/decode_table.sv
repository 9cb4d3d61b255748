`timescale 1ns / 1ps

// Runs a table of TDC conversions through codelock_tdc_norm, one reference cycle a row.
// Usage: vvp decode_table.vvp +table=IN +k=K +out=OUT
// Rows are taken in file order, each run from reset. The fine column is either the
// 40-character thermometer or its count of ones; the decoder only uses the count. A word
// that is not decoded is written with err_steps 0 and valid 0.
module decode_table;

    logic              clk = 1'b1;
    logic              rst_n = 1'b1;
    logic [7:0]        coarse;
    logic [39:0]       fine;
    logic [1:0]        div_s;
    logic              done;
    logic [5:0]        k;
    logic signed [9:0] error;
    logic              valid;

    codelock_tdc_norm norm (.*);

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

    // parsed rows
    string      runs[$];
    real        offsets[$];
    logic [7:0] coarse_rows[$];
    int         ones_rows[$];
    logic [1:0] div_rows[$];
    logic       done_rows[$];

    task automatic apply_row(input int row);
        coarse = coarse_rows[row];
        fine   = 40'((41'd1 << ones_rows[row]) - 41'd1);
        div_s  = div_rows[row];
        done   = done_rows[row];
        #1;
    endtask

    task automatic take_row();
        clk = 1'b0;
        #1;
        clk = 1'b1;
        #1;
    endtask

    string table_path;
    string out_path;
    int    k_value;
    int    table_file;
    int    out_file;
    string line;
    int    line_number;
    int    run_count;

    initial begin
        if (!$value$plusargs("table=%s", table_path))
            $fatal(1, "no +table=FILE");
        if (!$value$plusargs("out=%s", out_path))
            $fatal(1, "no +out=FILE");
        if (!$value$plusargs("k=%d", k_value))
            $fatal(1, "no +k=N");
        if (k_value < 4 || k_value > 40)
            $fatal(1, "K = %0d is outside 4 to 40", k_value);
        k = 6'(k_value);

        table_file = $fopen(table_path, "r");
        if (table_file == 0)
            $fatal(1, "cannot open table %s", table_path);

        if ($fgets(line, table_file) == 0 || !header_matches(line))
            $fatal(1, "%s: header must read '%s'", table_path, HEADER);
        line_number = 1;

        // read and check every row before any decoding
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
                $fatal(1, "%s line %0d: expected 14 fields: %s", table_path, line_number, line);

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

        if (offsets.size() == 0)
            $fatal(1, "%s has no rows", table_path);

        out_file = $fopen(out_path, "w");
        if (out_file == 0)
            $fatal(1, "cannot write %s", out_path);
        $fdisplay(out_file, "run offset_ps err_steps valid");

        run_count = 0;
        for (int row = 0; row < offsets.size(); row++) begin
            if (row == 0 || runs[row] != runs[row - 1]) begin
                rst_n = 1'b0;
                #1;
                rst_n = 1'b1;
                #1;
                run_count++;
            end
            apply_row(row);
            $fdisplay(out_file, "%s %g %0d %0d", runs[row], offsets[row], valid ? error : 10'sd0, valid);
            take_row();
        end

        $fclose(out_file);
        $display("decode_table: %0d rows in %0d runs, K = %0d, written to %s",
                 offsets.size(), run_count, k_value, out_path);
        $finish;
    end

endmodule
