`timescale 1ns / 1ps

// Writes the divider-edge sweep of a behavioural TDC in the runs of benches/decode.sh
// Usage: vvp decode_sweep.vvp +k=K +out=OUT [+delay_eighths=N]
module decode_sweep;

    localparam real PERIOD_PS = 1562.5;
    localparam int  N         = 16;

    string out_path;
    int    k_value;
    int    out_file;
    real   step_ps;
    int    delay_eighths;
    real   delay_ps;
    int    stop;

    function automatic real wrap(input real value, input real modulus);
        return value - modulus * $floor(value / modulus);
    endfunction

    // The p0 copy rises with the divider edge, and each sampler decides whether its
    // copy rose before the reference plus the sampler delay (half a spacing unless given).
    task automatic write_row(input string run, input real offset);
        real        spacing = PERIOD_PS / 8;
        real        t = offset;
        int         next = (int'($floor(wrap(t + delay_ps, PERIOD_PS) / spacing)) + 1) % 8;
        real        span = wrap(stop * spacing - t, PERIOD_PS);
        int         ones = span >= 40 * step_ps ? 40 : int'($floor(span / step_ps));
        logic [7:0] coarse = '0;

        for (int i = 1; i <= 4; i++)
            coarse[(next - i + 8) % 8] = 1'b1;
        $fdisplay(out_file, "%s %.2f %b %b %b %b %b %b %b %b %0d %0d %0d 1", run, offset,
                  coarse[0], coarse[1], coarse[2], coarse[3], coarse[4], coarse[5], coarse[6],
                  coarse[7], ones, wrap(t, N * PERIOD_PS) < N * PERIOD_PS / 2,
                  wrap(t - PERIOD_PS / 2, N * PERIOD_PS) < N * PERIOD_PS / 2);
        stop = next;
    endtask

    // two lead-in conversions, then count more from first
    task automatic write_run(input string run, input real first, input real step, input int count);
        for (int i = -2; i < count; i++)
            write_row(run, first + i * step);
    endtask

    initial begin
        if (!$value$plusargs("out=%s", out_path))
            $fatal(1, "no +out=FILE");
        if (!$value$plusargs("k=%d", k_value))
            $fatal(1, "no +k=N");
        if (!$value$plusargs("delay_eighths=%d", delay_eighths))
            delay_eighths = 4;
        if (delay_eighths < 1 || delay_eighths > 7)
            $fatal(1, "sampler delay of %0d eighths of a spacing is outside 1 to 7", delay_eighths);
        step_ps = PERIOD_PS / (8 * k_value);
        delay_ps = delay_eighths * PERIOD_PS / 64;
        stop = 0;

        out_file = $fopen(out_path, "w");
        if (out_file == 0)
            $fatal(1, "cannot write %s", out_path);
        $fdisplay(out_file, "run offset_ps c0 c1 c2 c3 c4 c5 c6 c7 fine div_s0 div_s1 done");

        write_run("down", -25, -25, 37);
        write_run("up", 0, 25, 38);
        // A reference that moves later in one cycle by more than the sampler delay less a fine
        // step passes the stale stop edge and its word is dropped, so the far run up
        // takes 40 ps steps.
        write_run("down_far", -700, -120, 15);
        write_run("up_far", 700, 40, 43);

        $fclose(out_file);
        $finish;
    end

endmodule
