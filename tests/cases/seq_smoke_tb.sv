`timescale 1ns / 1ps

module seq_smoke_tb;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic test_en = 1'b0;
    logic cmp = 1'b0;
    logic [15:0] sel;
    logic dis, cnt_sdo, cnt_valid, test_done;

    seq dut (.*);

    always #25 clk = ~clk;

    // charge node model: trips a fixed number of clocks after release
    int ramp_clocks;
    int trip_at [16];
    always @(negedge clk) begin
        if (dis) ramp_clocks <= 0;
        else ramp_clocks <= ramp_clocks + 1;
    end
    always @(negedge clk) begin
        int unit_index;
        unit_index = -1;
        for (int k = 0; k < 16; k++) if (sel[k]) unit_index = k;
        cmp <= (unit_index >= 0) && !dis && (ramp_clocks + 1 >= trip_at[unit_index]);
    end

    // words and strobe lengths
    logic [10:0] word;
    int bits, words, errors, valid_run;
    int received [64];
    always @(posedge clk) begin
        if (cnt_valid) begin
            word = {word[9:0], cnt_sdo};
            bits++;
            valid_run++;
            if (bits == 11) begin
                received[words] = word;
                words++;
                bits = 0;
            end
        end else begin
            if (valid_run != 0 && valid_run != 11) begin
                $display("strobe of %0d clocks", valid_run);
                errors++;
            end
            valid_run = 0;
        end
        if ($countones(sel) > 1) begin
            $display("two selects at %0t", $time);
            errors++;
        end
        if (^{sel, dis, cnt_sdo, cnt_valid, test_done} === 1'bx && rst_n) begin
            $display("unknown output at %0t", $time);
            errors++;
        end
    end

    initial begin
        for (int k = 0; k < 16; k++) trip_at[k] = 40 + 3 * k;
        trip_at[3] = 3000;
        #120 rst_n = 1'b1;
        #200 test_en = 1'b1;

        // full sweep
        wait (test_done);
        repeat (5) @(posedge clk);
        if (words != 16) begin
            $display("%0d words after a full sweep", words);
            errors++;
        end
        for (int k = 0; k < 16; k++) begin
            int expected;
            expected = (k == 3) ? 2047 : trip_at[k] - 1;
            if (received[k] != expected) begin
                $display("unit %0d: word %0d, expected %0d", k, received[k], expected);
                errors++;
            end
        end
        if (sel != 16'd0 || dis != 1'b1) begin
            $display("selects not back to normal after the sweep");
            errors++;
        end

        // abort during a count
        test_en = 1'b0;
        repeat (4) @(posedge clk);
        words = 0;
        test_en = 1'b1;
        wait (sel[1] && !dis);
        repeat (10) @(posedge clk);
        #3 test_en = 1'b0;
        repeat (3) @(posedge clk);
        #1;
        if (sel != 16'd0 || dis != 1'b1) begin
            $display("abort took more than three clocks");
            errors++;
        end
        repeat (20) @(posedge clk);
        if (words != 1) begin
            $display("%0d words after an abort in the second unit", words);
            errors++;
        end
        if (errors == 0) $display("SEQ SMOKE PASS");
        else $display("SEQ SMOKE FAIL %0d", errors);
        $finish;
    end
endmodule
