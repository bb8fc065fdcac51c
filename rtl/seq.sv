`timescale 1ns / 1ps

module seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        test_en,
    input  logic        cmp,
    output logic [15:0] sel,
    output logic        dis,
    output logic        cnt_sdo,
    output logic        cnt_valid,
    output logic        test_done
);

    localparam int UNITS = 16;
    localparam int DISCHARGE_CLOCKS = 16;
    localparam int WORD_BITS = 11;
    localparam logic [10:0] COUNT_MAX = 11'd2047;

    typedef enum logic [1:0] {
        IDLE,
        DISCHARGE,
        COUNT,
        FINISH
    } state_t;

    state_t      state;
    logic [1:0]  sync;
    logic        test_active;
    logic [3:0]  unit;
    logic [3:0]  discharge_clocks;
    logic [10:0] count;
    logic [10:0] shift_word;
    logic [3:0]  shift_left;
    logic        done;

    assign test_active = sync[1];

    // asynchronous pin into two flops
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) sync <= 2'b00;
        else sync <= {sync[0], test_en};
    end

    // unit stepping
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            unit <= 4'd0;
            discharge_clocks <= 4'd0;
            count <= 11'd0;
            done <= 1'b0;
        end else if (!test_active) begin
            state <= IDLE;
            unit <= 4'd0;
            discharge_clocks <= 4'd0;
            count <= 11'd0;
            done <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (!done) begin
                        state <= DISCHARGE;
                        unit <= 4'd0;
                        discharge_clocks <= 4'd0;
                    end
                end
                DISCHARGE: begin
                    discharge_clocks <= discharge_clocks + 4'd1;
                    if (discharge_clocks == 4'(DISCHARGE_CLOCKS - 1)) begin
                        state <= COUNT;
                        count <= 11'd0;
                    end
                end
                COUNT: begin
                    if (cmp || count == COUNT_MAX - 11'd1) begin
                        discharge_clocks <= 4'd0;
                        if (unit == 4'(UNITS - 1)) state <= FINISH;
                        else begin
                            state <= DISCHARGE;
                            unit <= unit + 4'd1;
                        end
                    end
                    if (!cmp) count <= count + 11'd1;
                end
                FINISH: begin
                    if (shift_left == 4'd0) begin
                        state <= IDLE;
                        done <= 1'b1;
                    end
                end
                default: state <= IDLE;
            endcase
        end
    end

    // count shift-out, MSB first
    // A word already started always finishes, so an abort never cuts CNT_VALID short.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            shift_word <= 11'd0;
            shift_left <= 4'd0;
        end else if (test_active && state == COUNT && (cmp || count == COUNT_MAX - 11'd1)) begin
            shift_word <= cmp ? count : COUNT_MAX;
            shift_left <= 4'(WORD_BITS);
        end else if (shift_left != 4'd0) begin
            shift_word <= {shift_word[9:0], 1'b0};
            shift_left <= shift_left - 4'd1;
        end
    end

    assign cnt_sdo = (shift_left != 4'd0) && shift_word[10];
    assign cnt_valid = (shift_left != 4'd0);
    assign test_done = done;

    // selects and discharge
    always_comb begin
        sel = 16'd0;
        dis = 1'b1;
        case (state)
            DISCHARGE: sel[unit] = 1'b1;
            COUNT: begin
                sel[unit] = 1'b1;
                dis = 1'b0;
            end
            default: ;
        endcase
    end

endmodule
