// =============================================================================
// bw_ctrl.sv           wake-up sequencer, trim search and pattern decoder
// =============================================================================

`timescale 1ns/1ps

module bw_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [4:0] trim,
    output logic       search,
    output logic       thr_en,
    output logic       ready,
    output logic       dout,
    output logic       wake
);

    localparam int SETTLE_CLOCKS    = 36;
    localparam int BIT_CLOCKS       = 3;
    localparam int RELEASE_CLOCKS   = 8;
    localparam int THRESHOLD_CLOCKS = 2;

    typedef enum logic [2:0] {
        RESET,
        SETTLE,
        SEARCH,
        RELEASE,
        THRESHOLD,
        LISTEN
    } state_t;

    // -------------------------------------------------------------------------
    // Reset synchroniser
    // -------------------------------------------------------------------------

    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // -------------------------------------------------------------------------
    // Comparator synchroniser
    // -------------------------------------------------------------------------

    logic [1:0] cmp_sync;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) cmp_sync <= 2'b00;
        else          cmp_sync <= {cmp_sync[0], cmp};
    end

    // -------------------------------------------------------------------------
    // Sequencer and successive approximation
    // -------------------------------------------------------------------------

    state_t     state;
    logic [5:0] count;
    logic [4:0] trial_bit;

    // A bit set at edge k is judged at edge k+3: the comparator settles
    // within one clock and the synchroniser takes two more.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state     <= RESET;
            count     <= '0;
            trial_bit <= 5'b10000;
            trim      <= 5'b10000;
            search    <= 1'b0;
            thr_en    <= 1'b0;
            ready     <= 1'b0;
        end else begin
            case (state)
                // SEARCH also mutes the RF stage and narrows the baseband's
                // band, so it rises with the settling count. The mute's kick
                // then decays at the narrow band's pace: 36 clocks cover it
                // at 4.4 MHz before the first bit is judged.
                RESET: begin
                    state  <= SETTLE;
                    search <= 1'b1;
                    count  <= 6'(SETTLE_CLOCKS - 1);
                end

                SETTLE: begin
                    if (count == 0) begin
                        state     <= SEARCH;
                        trim      <= 5'b10000;
                        trial_bit <= 5'b10000;
                        count     <= 6'(BIT_CLOCKS - 1);
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                // keep the bit where the trip point is still below zero
                SEARCH: begin
                    if (count == 0) begin
                        trim <= (cmp_sync[1] ? trim : trim & ~trial_bit) | (trial_bit >> 1);
                        trial_bit <= trial_bit >> 1;
                        count     <= 6'(BIT_CLOCKS - 1);
                        if (trial_bit == 5'b00001) begin
                            state  <= RELEASE;
                            search <= 1'b0;
                            count  <= 6'(RELEASE_CLOCKS - 1);
                        end
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                // Unmuting the RF stage kicks the detector. THREN waits 8
                // clocks after SEARCH falls so that the kick does not reach
                // DOUT at READY. Its tail outlasts READY by some microseconds.
                RELEASE: begin
                    if (count == 0) begin
                        state  <= THRESHOLD;
                        thr_en <= 1'b1;
                        count  <= 6'(THRESHOLD_CLOCKS - 1);
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                THRESHOLD: begin
                    if (count == 0) begin
                        state <= LISTEN;
                        ready <= 1'b1;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                LISTEN: ;

                default: state <= RESET;
            endcase
        end
    end

    // -------------------------------------------------------------------------
    // Decision output
    // -------------------------------------------------------------------------

    // Taken from the synchroniser without a further register, so a bit
    // edge reaches DOUT within two to three clocks.
    assign dout = ready & cmp_sync[1];

    // -------------------------------------------------------------------------
    // Pattern decoder
    // -------------------------------------------------------------------------

    // 1001 is told by its rising edges, 3 bits apart, since the chain's
    // stretch moves the falling edges and with them every run length.
    localparam int GAP_MIN  = 20;
    localparam int GAP_MAX  = 27;
    localparam int HIGH_MAX = 13;

    logic [1:0] history;
    logic       level;
    logic       level_last;
    logic       rise;
    logic [4:0] gap;
    logic [3:0] high;

    // A majority of three samples removes a glitch of one sample and
    // delays both edges by one clock, so the gap between rising edges holds.
    assign level = (dout & history[0]) | (dout & history[1]) | (history[0] & history[1]);
    assign rise  = level & ~level_last;

    // gap counts samples since the last rising edge and high the samples
    // of its high run. Both saturate, and gap starts saturated, so the
    // first rising edge after READY can only open a pattern.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            history    <= 2'b00;
            level_last <= 1'b0;
            gap        <= '1;
            high       <= '0;
            wake       <= 1'b0;
        end else begin
            history    <= {history[0], dout};
            level_last <= level;

            if (rise) begin
                if (gap >= 5'(GAP_MIN) && gap <= 5'(GAP_MAX) && high <= 4'(HIGH_MAX))
                    wake <= 1'b1;
                gap  <= 5'd1;
                high <= 4'd1;
            end else begin
                if (gap != '1)           gap  <= gap + 1'b1;
                if (level && high != '1) high <= high + 1'b1;
            end
        end
    end

endmodule
