`timescale 1ns / 1ps

// Writes the divider-edge sweep of a behavioural TDC as benches/decode_table.sv reads it
// Usage: vvp decode_sweep.vvp +k=K +out=OUT
module decode_sweep;

    localparam real PERIOD_PS = 1562.5;
    localparam real DELAY_PS  = 100.0;
    localparam int  N         = 16;

    string out_path;
    int    k_value;
    int    out_file;

    // The divider rises DELAY_PS after its p0 edge and div4 half a period later.
    task automatic write_row(input real offset);
        real        step = PERIOD_PS / (8 * k_value);
        int         period = 8 * k_value;
        int         t = $rtoi($floor((offset + DELAY_PS) / step));
        int         delay = $rtoi($floor(DELAY_PS / step + 0.5));
        int         phi = ((t % period) + period) % period;
        int         j = (phi + k_value - 1) / k_value;
        int         in_cycle = ((t - delay) % (N * period) + N * period) % (N * period);
        int         in_cycle4 = ((t - delay - period / 2) % (N * period) + N * period) % (N * period);
        logic [7:0] coarse = '0;

        for (int i = 1; i <= 4; i++)
            coarse[(j % 8 - i + 8) % 8] = 1'b1;
        $fdisplay(out_file, "%.2f %b %b %b %b %b %b %b %b %0d %0d %0d 1", offset,
                  coarse[0], coarse[1], coarse[2], coarse[3], coarse[4], coarse[5], coarse[6],
                  coarse[7], j * k_value - phi, in_cycle < N * period / 2,
                  in_cycle4 < N * period / 2);
    endtask

    initial begin
        if (!$value$plusargs("out=%s", out_path))
            $fatal(1, "no +out=FILE");
        if (!$value$plusargs("k=%d", k_value))
            $fatal(1, "no +k=N");

        out_file = $fopen(out_path, "w");
        if (out_file == 0)
            $fatal(1, "cannot write %s", out_path);
        $fdisplay(out_file, "offset_ps c0 c1 c2 c3 c4 c5 c6 c7 fine div_s0 div_s1 done");

        // 10 ps a row from -1.5 to +1.5 DCO periods around the divider edge
        for (int row = 0; row <= 3 * PERIOD_PS / 10; row++)
            write_row(-1.5 * PERIOD_PS + 10.0 * row);

        $fclose(out_file);
        $finish;
    end

endmodule
