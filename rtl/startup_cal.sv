// Start-up offset calibration for jarrah-loop.
//
// After reset the input is shorted (cal) at code 16 for 64 cycles, then each bit from 4 down
// to 0 is set, given 32 cycles, and cleared when a 1024-cycle triangular-weighted count of
// dout is positive. cal is then released and done held. Reset is asserted asynchronously
// and released through two flops, and every flop runs on the falling clk edge, where dout has
// long been still, so trim and cal change at the start of phase 2.
module startup_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dout,
    output logic [4:0] trim,
    output logic       cal,
    output logic       done
);
    localparam int SETTLE_CYCLES = 64;
    localparam int WAIT_CYCLES = 32;
    localparam int WINDOW_CYCLES = 1024;

    typedef enum logic [1:0] {SETTLE, WAIT, COUNT, FINISHED} state_t;

    state_t state;
    logic [1:0] reset_sync;
    logic [2:0] bit_index;
    logic [9:0] cycle;
    logic [9:0] weight;
    logic signed [19:0] count;
    logic signed [19:0] count_next;
    logic last_cycle;

    // reset synchroniser
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};

    // triangular weight 1, 2 .. 512, 512 .. 1
    assign weight = cycle[9] ? 10'd1023 - cycle + 10'd1 : cycle + 10'd1;
    assign count_next = dout ? count + signed'({10'd0, weight}) : count - signed'({10'd0, weight});

    always_comb
        case (state)
            SETTLE: last_cycle = cycle == SETTLE_CYCLES - 1;
            WAIT: last_cycle = cycle == WAIT_CYCLES - 1;
            COUNT: last_cycle = cycle == WINDOW_CYCLES - 1;
            default: last_cycle = 1'b0;
        endcase

    always_ff @(negedge clk or negedge reset_sync[1])
        if (!reset_sync[1]) begin
            state <= SETTLE;
            bit_index <= 3'd4;
            cycle <= '0;
            count <= '0;
            trim <= 5'd16;
            cal <= 1'b1;
            done <= 1'b0;
        end else begin
            if (state != FINISHED) cycle <= last_cycle ? '0 : cycle + 10'd1;
            case (state)
                SETTLE:
                    if (last_cycle) begin
                        state <= WAIT;
                        trim[bit_index] <= 1'b1;
                    end
                WAIT:
                    if (last_cycle) begin
                        state <= COUNT;
                        count <= '0;
                    end
                COUNT: begin
                    count <= count_next;
                    if (last_cycle) begin
                        // the bit is cleared on a positive count and the next one set
                        if (count_next > 0) trim[bit_index] <= 1'b0;
                        if (bit_index == 3'd0) begin
                            state <= FINISHED;
                            cal <= 1'b0;
                            done <= 1'b1;
                        end else begin
                            state <= WAIT;
                            bit_index <= bit_index - 3'd1;
                            trim[bit_index - 3'd1] <= 1'b1;
                        end
                    end
                end
                default: ;
            endcase
        end
endmodule
