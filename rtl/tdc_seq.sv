// ESD code read-and-clear sequencer
`timescale 1ns / 1ps

module tdc_seq #(
    parameter int BANKS = 1,
    parameter int CLEAR_CYCLES = 64,
    parameter int ARM_CYCLES = 32
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [4*BANKS-1:0] code_raw,
    input  logic               clear_req,
    input  logic [4*BANKS-1:0] clear_code,
    output logic               clr,
    output logic [4*BANKS-1:0] code,
    output logic               event_flag,
    output logic               busy
);

    localparam int LONGEST = (CLEAR_CYCLES > ARM_CYCLES) ? CLEAR_CYCLES : ARM_CYCLES;
    localparam int COUNT_BITS = $clog2(LONGEST + 1);

    if (BANKS < 1 || BANKS > 2) $error("tdc_seq: BANKS must be 1 or 2");

    typedef enum logic [1:0] {
        IDLE,
        CLEAR,
        ARM
    } state_t;

    logic [4*BANKS-1:0] sync_first;
    logic [4*BANKS-1:0] sync_second;
    logic [4*BANKS-1:0] filled;
    state_t state;
    logic [COUNT_BITS-1:0] count;

    // Synchronise the channel outputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync_first <= '0;
            sync_second <= '0;
        end else begin
            sync_first <= code_raw;
            sync_second <= sync_first;
        end
    end

    // Fill each bank below its highest channel set
    for (genvar bank = 0; bank < BANKS; bank++) begin : bank_fill
        localparam int LOW = 4 * bank;
        assign filled[LOW+3] = sync_second[LOW+3];
        assign filled[LOW+2] = |sync_second[LOW+3:LOW+2];
        assign filled[LOW+1] = |sync_second[LOW+3:LOW+1];
        assign filled[LOW] = |sync_second[LOW+3:LOW];
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) code <= '0;
        else code <= filled;
    end

    // Clear, then wait for the channels to arm
    // Drop a request whose clear_code differs from the code or from the next
    // code, so a bit that grew the code after the read stays flagged.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            count <= '0;
            clr <= 1'b0;
        end else begin
            case (state)
                IDLE:
                    if (clear_req && clear_code == code && clear_code == filled) begin
                        state <= CLEAR;
                        count <= COUNT_BITS'(CLEAR_CYCLES - 1);
                        clr <= 1'b1;
                    end
                CLEAR:
                    if (count == 0) begin
                        state <= ARM;
                        count <= COUNT_BITS'(ARM_CYCLES - 1);
                        clr <= 1'b0;
                    end else begin
                        count <= count - 1'b1;
                    end
                ARM:
                    if (count == 0) state <= IDLE;
                    else count <= count - 1'b1;
                default:
                    state <= IDLE;
            endcase
        end
    end

    assign busy = (state != IDLE);
    assign event_flag = (code != '0) && !busy;

endmodule
