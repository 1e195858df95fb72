`timescale 1ns / 1ps

module decimator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        mode,
    input  logic        chop_en,
    input  logic [9:0]  conv_len,
    input  logic        v,
    output logic [23:0] data,
    output logic        valid,
    output logic        rst,
    output logic        chop
);

    localparam logic SIGMA_DELTA = 1'b0;
    localparam int   DECIMATION = 128;

    logic signed [23:0] step;
    logic signed [23:0] acc1, acc2, acc3;
    logic signed [23:0] comb1_delay, comb2_delay, comb3_delay;
    logic signed [23:0] comb1, comb2, comb3;
    logic [9:0] count, count_next;
    logic armed;

    assign step = v ? 24'sd1 : -24'sd1;
    assign count_next = count + 10'd1;

    // comb section, evaluated at the decimated rate
    assign comb1 = acc3 + acc2 - comb1_delay;
    assign comb2 = comb1 - comb2_delay;
    assign comb3 = comb2 - comb3_delay;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc1 <= '0;
            acc2 <= '0;
            acc3 <= '0;
            comb1_delay <= '0;
            comb2_delay <= '0;
            comb3_delay <= '0;
            count <= '0;
            data <= '0;
            valid <= 1'b0;
            rst <= 1'b0;
            armed <= 1'b0;
            chop <= 1'b0;
        end else if (mode == SIGMA_DELTA) begin
            acc1 <= acc1 + step;
            acc2 <= acc2 + acc1;
            acc3 <= acc3 + acc2;
            rst <= 1'b0;
            armed <= 1'b0;
            chop <= 1'b0;
            valid <= 1'b0;
            if (count >= 10'(DECIMATION - 1)) begin
                count <= '0;
                comb1_delay <= acc3 + acc2;
                comb2_delay <= comb1;
                comb3_delay <= comb2;
                data <= comb3;
                valid <= 1'b1;
            end else begin
                count <= count_next;
            end
        end else begin
            // chop is the first OTA's state (0 straight, 1 crossed) for the period after this edge,
            // whose bit the next edge samples: + while rst is high and for bit 0, then for bit k the
            // sequence + - - + repeating, chop = k[0] ^ k[1]
            valid <= 1'b0;
            if (rst) begin
                // the bit taken while the integrators are shorted is dropped
                acc1 <= '0;
                acc2 <= '0;
                acc3 <= '0;
                count <= '0;
                rst <= 1'b0;
                armed <= 1'b1;
                chop <= 1'b0;
            end else if (!armed) begin
                // every conversion, the first after reset or a mode change too, starts with rst
                rst <= 1'b1;
                chop <= 1'b0;
            end else if (count >= conv_len - 10'd1) begin
                data <= acc2 + acc1;
                valid <= 1'b1;
                count <= '0;
                rst <= 1'b1;
                chop <= 1'b0;
            end else begin
                // bit k = count is accumulated here and bit k + 1 is taken next, so the state is the
                // sequence at count + 1; taken at count it would slip by one cycle to + + - -
                acc1 <= acc1 + step;
                acc2 <= acc2 + acc1;
                count <= count_next;
                chop <= chop_en & (count_next[0] ^ count_next[1]);
            end
        end
    end

endmodule
