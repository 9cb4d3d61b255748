`timescale 1ns / 1ps

// Known words through codelock_tdc_norm
module tdc_norm_tb;

    `include "tdc_norm_harness.svh"
    `include "checks.svh"

    task automatic apply(input int octant, input int ones, input logic [1:0] div_value,
                         input logic word_done = 1'b1);
        coarse = ring(octant);
        fine   = 40'((41'd1 << ones) - 41'd1);
        div_s  = div_value;
        done   = word_done;
        #1;
    endtask

    task automatic expect_word(input string name, input int expected_error, input logic expected_valid,
                               input logic expected_inside);
        tally(valid === expected_valid && in_vernier === expected_inside &&
              (!expected_valid || int'(error) == expected_error),
              $sformatf("%s: coarse %b, %0d fine ones, div_s %b, done %b -> error %0d valid %b inside %b, expected %0d, %b and %b",
                        name, coarse, fine_ones(fine), div_s, done, error, valid, in_vernier,
                        expected_error, expected_valid, expected_inside));
    endtask

    // one word from reset
    task automatic first_word(input string name, input int octant, input int ones,
                              input logic [1:0] div_value, input int expected);
        reset_decoder();
        apply(octant, ones, div_value);
        expect_word(name, expected, 1'b1, ones != 0 && ones != 40);
    endtask

    // a word taken, then its error checked against the state it leaves
    task automatic step(input string name, input int octant, input int ones, input logic [1:0] div_value,
                        input int expected);
        apply(octant, ones, div_value);
        expect_word(name, expected, 1'b1, ones != 0 && ones != 40);
        take_word();
    endtask

    initial begin
        // D 20 steps, K 17 steps (period 1088 eighths), zero octant 0

        // inside the vernier
        first_word("lock point", 0, 20, 2'b00, 0);
        first_word("six steps late", 0, 14, 2'b00, 48);
        first_word("one step from the late end", 0, 1, 2'b00, 152);
        first_word("one step from the early end", 0, 39, 2'b00, -152);
        first_word("inside ignores the samplers", 5, 20, 2'b01, 0);
        d_cal = 9'd163;
        first_word("fraction of D", 0, 20, 2'b00, 3);
        first_word("fraction of D, late", 0, 18, 2'b00, 19);
        d_cal = 9'd160;

        // late end: the larger of the reach and the coarse error
        first_word("late end at the lock octant", 0, 0, 2'b00, 160);
        first_word("late end, one spacing", 1, 0, 2'b00, 160);
        first_word("late end, two spacings", 2, 0, 2'b01, 272);
        first_word("late end, three spacings", 3, 0, 2'b01, 408);
        first_word("late end, cycle says early", 3, 0, 2'b00, 160);
        first_word("late end, six spacings on div4", 6, 0, 2'b10, 816);
        first_word("late end, seven spacings on div4", 7, 0, 2'b10, 952);
        first_word("late end, past a period", 0, 0, 2'b10, 1088);
        first_word("late end, saturated", 1, 0, 2'b10, 1088);

        // early end: the reach or a larger coarse error, negative
        first_word("early end next to the lock octant", 7, 40, 2'b00, -160);
        first_word("early end, two spacings", 6, 40, 2'b00, -272);
        first_word("early end, four spacings on div", 4, 40, 2'b00, -544);
        first_word("early end, six spacings", 2, 40, 2'b00, -816);
        first_word("early end, cycle says late", 4, 40, 2'b01, -160);
        first_word("early end, div4 says a period late", 1, 40, 2'b10, -160);

        // zero octant, K with a fraction, bubbles
        zero_octant = 3'd5;
        first_word("zero octant 5, late three spacings", 0, 0, 2'b01, 408);
        first_word("zero octant 5, early two spacings", 3, 40, 2'b00, -272);
        zero_octant = 3'd0;
        k_cal = 9'd100;
        first_word("K of 12.5 steps, late four spacings", 4, 0, 2'b01, 400);
        first_word("K of 12.5 steps, saturated", 1, 0, 2'b10, 800);
        k_cal = 9'd136;
        reset_decoder();
        coarse = 8'b0000_1011;
        fine   = '0;
        div_s  = 2'b01;
        done   = 1'b1;
        #1;
        expect_word("coarse bubble, nearest clean octant", 408, 1'b1, 1'b0);
        fine = 40'h00_0000_1f7f;
        #1;
        expect_word("fine bubble counts its ones", 64, 1'b1, 1'b1);

        // words without done, and words in a calibration mode
        reset_decoder();
        apply(0, 20, 2'b00, 1'b0);
        expect_word("no done", 0, 1'b0, 1'b1);
        apply(0, 0, 2'b00, 1'b0);
        expect_word("no done at an end", 0, 1'b0, 1'b0);
        cal_mode = 2'b01;
        apply(0, 20, 2'b00);
        expect_word("calibration mode", 0, 1'b0, 1'b1);
        cal_mode = 2'b00;

        // late out to beyond a period and back, one spacing a word
        reset_decoder();
        step("lock", 0, 20, 2'b00, 0);
        step("late 1", 1, 0, 2'b00, 160);
        step("late 2", 2, 0, 2'b01, 272);
        step("late 3", 3, 0, 2'b01, 408);
        expect_value("an end word tracks its coarse error", int'(norm.last_track), 408);
        step("late 4", 4, 0, 2'b11, 544);
        step("late 5", 5, 0, 2'b11, 680);
        step("late 6", 6, 0, 2'b11, 816);
        step("late 7", 7, 0, 2'b11, 952);
        step("late 8", 0, 0, 2'b11, 1088);
        step("late 9", 1, 0, 2'b11, 1088);
        step("late 10, window wraps", 2, 0, 2'b11, 1088);
        expect_value("one slip late", int'(norm.periods), 1);
        for (int s = 11; s <= 50; s++)
            step($sformatf("late %0d", s), s % 8, 0, 2'b11, 1088);
        expect_value("six slips late", int'(norm.periods), 6);
        for (int s = 49; s >= 2; s--)
            step($sformatf("back to %0d", s), s % 8, 0, 2'b11, s >= 8 ? 1088 : s * 136);
        expect_value("slips unwound", int'(norm.periods), 0);
        step("back inside", 0, 18, 2'b01, 16);

        // the count saturates at seven periods
        for (int s = 3; s <= 80; s++)
            step($sformatf("far late %0d", s), s % 8, 0, 2'b11, s >= 8 ? 1088 : s * 136);
        expect_value("slips saturate", int'(norm.periods), 7);

        // early out to beyond a period
        reset_decoder();
        step("lock", 0, 20, 2'b00, 0);
        step("early 1", 7, 40, 2'b00, -160);
        step("early 2", 6, 40, 2'b00, -272);
        step("early 3", 5, 40, 2'b00, -408);
        step("early 4", 4, 40, 2'b00, -544);
        step("early 5", 3, 40, 2'b00, -680);
        step("early 6", 2, 40, 2'b00, -816);
        step("early 7, window wraps", 1, 40, 2'b00, -952);
        expect_value("one slip early", int'(norm.periods), -1);
        step("early 8", 0, 40, 2'b00, -1088);
        for (int e = 9; e <= 15; e++)
            step($sformatf("early %0d", e), (8 - e % 8) % 8, 40, 2'b00, -1088);
        expect_value("two slips early", int'(norm.periods), -2);

        // a late end contradicts an early count: the count clears, the error is late
        step("late end after early slips", 3, 0, 2'b01, 408);
        expect_value("count cleared by the end's sign", int'(norm.periods), 0);

        // a slip count survives a word without done and clears on a word inside
        reset_decoder();
        step("lock", 0, 20, 2'b00, 0);
        for (int s = 1; s <= 10; s++)
            step($sformatf("out %0d", s), s % 8, 0, s < 2 ? 2'b00 : 2'b11, s < 2 ? 160 : s >= 8 ? 1088 : s * 136);
        apply(3, 0, 2'b11, 1'b0);
        expect_word("dropped beyond a period", 0, 1'b0, 1'b0);
        take_word();
        expect_value("count kept over the dropped word", int'(norm.periods), 1);
        step("still beyond a period", 3, 0, 2'b11, 1088);
        step("early end with a late count", 6, 40, 2'b00, -272);
        expect_value("count cleared by the early end", int'(norm.periods), 0);
        step("late again", 2, 0, 2'b01, 272);
        step("and again", 3, 0, 2'b01, 408);
        step("inside", 0, 30, 2'b00, -80);
        expect_value("count cleared inside", int'(norm.periods), 0);

        // reset clears the state
        step("late", 4, 0, 2'b01, 544);
        reset_decoder();
        expect_value("reset clears tracking", int'(norm.tracking), 0);

        report();
        $finish;
    end

endmodule
