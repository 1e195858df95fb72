`timescale 1ns / 1ps

module decimator_tb;

    localparam int SINC_LENGTH = 3 * 128 - 2;
    localparam int SD_CYCLES = 128 * 12;
    localparam int MAX_LENGTH = 1023;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic mode = 1'b1;
    logic chop_en = 1'b1;
    logic [9:0] conv_len = 10'd128;
    logic v = 1'b0;
    logic [23:0] data;
    logic valid;
    logic rst;
    logic chop;

    int failures = 0;
    int reset_unknowns = 0;
    int words_checked = 0;
    int sequences_checked = 0;
    int seed = 7;
    int bits[SD_CYCLES];
    // the chopper state each bit of a conversion was taken with, 0 for + and 1 for -
    logic chops[MAX_LENGTH];
    int sinc_taps[SINC_LENGTH];
    int lengths[5] = '{2, 3, 128, 512, 1023};

    decimator dut (.*);

    always #97.65625 clk = ~clk;

    // reference: incremental word as the weighted sum of the bits, sum over j of (N - 1 - j) (2 v_j - 1)
    function automatic int incremental_word(int length);
        int sum = 0;
        for (int j = 0; j < length; j++) sum += (length - 1 - j) * (2 * bits[j] - 1);
        return sum;
    endfunction

    // reference: sinc3 by 128 as one FIR over the bits up to newest, taps of three cascaded boxcars;
    // the cascade of registered accumulators delays the word by two bits
    function automatic int sinc3_word(int newest);
        int sum = 0;
        for (int k = 0; k < SINC_LENGTH; k++) sum += sinc_taps[k] * (2 * bits[newest - k] - 1);
        return sum;
    endfunction

    // reference: the chopper state for bit k, + - - + repeating, 1 (-) where k[0] xor k[1]
    function automatic logic chop_reference(int k);
        return k[0] ^ k[1];
    endfunction

    // the offset's share of a word: the chopper states in chops weighted as the second accumulator
    // weighs the bits, sum over k = 0 .. N - 2 of (N - 1 - k) c[k] with c = +1 for + and -1 for -
    function automatic int chop_weighted_sum(int length);
        int sum = 0;
        for (int k = 0; k < length - 1; k++) sum += (length - 1 - k) * (chops[k] ? -1 : 1);
        return sum;
    endfunction

    initial begin : taps
        int two[255];
        for (int k = 0; k < 255; k++) two[k] = 0;
        for (int k = 0; k < SINC_LENGTH; k++) sinc_taps[k] = 0;
        for (int a = 0; a < 128; a++)
            for (int b = 0; b < 128; b++) two[a + b] += 1;
        for (int a = 0; a < 255; a++)
            for (int b = 0; b < 128; b++)
                if (a + b < SINC_LENGTH) sinc_taps[a + b] += two[a];
    end

    task automatic check(string what, int expected);
        words_checked++;
        if ($signed(data) !== expected) begin
            failures++;
            $display("mismatch %s: decimator %0d, reference %0d at %0t", what, $signed(data), expected, $time);
        end
    endtask

    task automatic check_chop_idle(string what);
        if (chop !== 1'b0) begin
            failures++;
            $display("chop %b, not 0 (+), %s at %0t", chop, what, $time);
        end
    endtask

    // known answers of the sequence's own test, through the same function as the decimator's states:
    // + - - + leaves no offset at 128 cycles, the one-cycle slip + + - - leaves 128 of 128 * 127 / 2
    // (2 / (N - 1) of the offset)
    task automatic check_weighted_sum_known_answers();
        int sum;
        for (int k = 0; k < 128; k++) chops[k] = chop_reference(k);
        sum = chop_weighted_sum(128);
        if (sum !== 0) begin
            failures++;
            $display("known answer: weighted sum of + - - + at N=128 is %0d, not 0", sum);
        end
        for (int k = 0; k < 128; k++) chops[k] = chop_reference(k + 3);
        if (chops[0] !== 1'b0 || chops[1] !== 1'b0 || chops[2] !== 1'b1 || chops[3] !== 1'b1) begin
            failures++;
            $display("known answer: slipped sequence starts %b%b%b%b, not + + - -", chops[0], chops[1], chops[2], chops[3]);
        end
        sum = chop_weighted_sum(128);
        if (sum !== 128) begin
            failures++;
            $display("known answer: weighted sum of + + - - at N=128 is %0d, not 128", sum);
        end
        for (int k = 0; k < MAX_LENGTH; k++) chops[k] = 1'bx;
    endtask

    // one incremental conversion of length bits from the edge that sets rst; pattern 0 is random bits,
    // 1 four in five ones; chopped says whether chop_en is high through it
    task automatic incremental_conversion(int length, int pattern, logic chopped, string what);
        int sum;
        int expected_sum;
        int slipped;
        chop_en = chopped;
        conv_len = 10'(length);
        while (rst !== 1'b1) begin
            @(posedge clk);
            #1;
        end
        @(negedge clk);
        check_chop_idle($sformatf("in the rst period before %s", what));
        for (int n = 0; n < length; n++) begin
            @(negedge clk);
            v = (pattern == 1) ? ((n % 5) != 0) : $urandom(seed) % 2;
            seed = seed + 1;
            bits[n] = v;
            // the state registered at the last edge is the one this bit is taken with
            chops[n] = chop;
        end
        @(posedge clk);
        #1;
        if (valid !== 1'b1) begin
            failures++;
            $display("no word after %0d cycles", length);
        end else check(what, incremental_word(length));
        check_chop_idle($sformatf("after %s", what));

        // the chopper state of every accumulated bit against the sequence
        sequences_checked++;
        slipped = 0;
        for (int k = 0; k < length - 1; k++) begin
            if (chops[k] !== (chopped ? chop_reference(k) : 1'b0)) begin
                if (slipped == 0) $display("chop %b for bit %0d of %s, reference %b", chops[k], k, what,
                                           chopped ? chop_reference(k) : 1'b0);
                slipped++;
            end
        end
        if (slipped > 0) begin
            failures++;
            $display("chop wrong for %0d of %0d accumulated bits of %s", slipped, length - 1, what);
        end
        if (chops[0] !== 1'b0) begin
            failures++;
            $display("chop %b, not + on the first accumulated bit of %s", chops[0], what);
        end
        if (chopped) begin
            // + - - + sums to zero where N mod 4 is 0 or 1 and to one unit otherwise
            sum = chop_weighted_sum(length);
            expected_sum = (length % 4 == 0 || length % 4 == 1) ? 0 : 1;
            if (sum !== expected_sum) begin
                failures++;
                $display("weighted chop sum %0d, not %0d, for %s", sum, expected_sum, what);
            end
            if (length == 128 && sum !== 0) begin
                failures++;
                $display("weighted chop sum %0d, not 0, at 128 cycles (%s)", sum, what);
            end
        end
        chop_en = 1'b1;
    endtask

    // sigma-delta: chop held at + on every edge, and every word once the sinc3 memory is full
    task automatic sigma_delta(string what);
        int blocks = 0;
        int chopped = 0;
        mode = 1'b0;
        for (int n = 0; n < SD_CYCLES; n++) begin
            @(negedge clk);
            v = ($urandom(seed) % 8) < 3;
            seed = seed + 1;
            bits[n] = v;
            if (chop !== 1'b0) chopped++;
            @(posedge clk);
            #1;
            if (chop !== 1'b0) chopped++;
            if (valid === 1'b1) begin
                blocks++;
                if (n >= SINC_LENGTH + 128) check(what, sinc3_word(n - 2));
            end
        end
        if (blocks < 10) begin
            failures++;
            $display("%s gave %0d words", what, blocks);
        end
        if (chopped > 0) begin
            failures++;
            $display("chop not 0 (+) at %0d samples of %s", chopped, what);
        end
    endtask

    // no unknown output on any edge once reset has been applied
    logic reset_seen = 1'b0;
    always @(posedge clk) begin
        #1;
        if (!rst_n) reset_seen = 1'b1;
        if (reset_seen && ^{data, valid, rst, chop} === 1'bx) reset_unknowns++;
    end

    initial begin
        check_weighted_sum_known_answers();

        // reset test: outputs known and idle while rst_n is low
        repeat (3) @(posedge clk);
        #1;
        if (^{data, valid, rst, chop} === 1'bx || rst !== 1'b0 || valid !== 1'b0) reset_unknowns++;
        if (chop !== 1'b0) begin
            failures++;
            $display("chop %b, not 0 (+), while rst_n is low after power-up", chop);
        end
        #20 rst_n = 1'b1;

        // incremental conversions of several lengths, back to back, the first after reset
        for (int trial = 0; trial < 5; trial++)
            incremental_conversion(lengths[trial], (trial == 2) ? 1 : 0, 1'b1,
                                   $sformatf("incremental N=%0d", lengths[trial]));

        // chop_en low: chop held at + through a whole conversion, and the sequence back after it
        incremental_conversion(128, 0, 1'b0, "incremental N=128 with chop_en low");
        incremental_conversion(128, 0, 1'b1, "incremental N=128 after chop_en low");

        // sigma-delta, then incremental again, then sigma-delta again
        sigma_delta("sinc3");
        mode = 1'b1;
        incremental_conversion(128, 0, 1'b1, "incremental N=128, first after sigma-delta");
        incremental_conversion(3, 0, 1'b1, "incremental N=3 after sigma-delta");
        sigma_delta("sinc3 after incremental");

        // reset while chop is at -: chop at + at once and while rst_n is low, then a clean conversion
        mode = 1'b1;
        conv_len = 10'd128;
        while (chop !== 1'b1) begin
            @(negedge clk);
            v = $urandom(seed) % 2;
            seed = seed + 1;
        end
        #40 rst_n = 1'b0;
        #1;
        if (^{data, valid, rst, chop} === 1'bx) begin
            reset_unknowns++;
            $display("unknown output as rst_n falls in a conversion");
        end
        if (chop !== 1'b0 || rst !== 1'b0 || valid !== 1'b0) begin
            failures++;
            $display("chop %b, rst %b, valid %b as rst_n falls in a conversion", chop, rst, valid);
        end
        repeat (3) begin
            @(posedge clk);
            #1;
            if (chop !== 1'b0 || rst !== 1'b0) begin
                failures++;
                $display("chop %b, rst %b while rst_n is low in a conversion", chop, rst);
            end
        end
        #20 rst_n = 1'b1;
        incremental_conversion(128, 0, 1'b1, "incremental N=128, first after a reset in a conversion");

        $display("words checked %0d", words_checked);
        $display("chop sequences checked %0d", sequences_checked);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
