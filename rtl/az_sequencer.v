// Autozero sequencer for the ptat_ref front end.
// After power-on reset it holds rst and fast for a few clocks, then runs
// ACQ_PERIODS short acquisition periods with fast still high, and then normal
// periods for as long as por_n stays high. Every period is phi1, gap, phi2,
// gap, xfer, gap, and every output is driven straight from a flip-flop. The
// gate filter's sample and share phases, fs1 and fs2, follow phi1 and phi2.

`timescale 1us / 1ns

module az_sequencer #(parameter ACQ_PERIODS = 2) (
    input clk,
    input por_n,
    output reg rst,
    output reg fast,
    output reg phi1,
    output reg phi2,
    output reg xfer,
    output reg fs1,
    output reg fs2
);

    // phase lengths in clocks
    localparam [4:0] RESET_CLOCKS = 2;

    localparam [4:0] ACQ_PHI1 = 2;
    localparam [4:0] ACQ_GAP1 = 1;
    localparam [4:0] ACQ_PHI2 = 3;
    localparam [4:0] ACQ_GAP2 = 1;
    localparam [4:0] ACQ_XFER = 1;
    localparam [4:0] ACQ_GAP3 = 1;

    localparam [4:0] NORMAL_PHI1 = 9;
    localparam [4:0] NORMAL_GAP1 = 1;
    localparam [4:0] NORMAL_PHI2 = 9;
    localparam [4:0] NORMAL_GAP2 = 1;
    localparam [4:0] NORMAL_XFER = 1;
    localparam [4:0] NORMAL_GAP3 = 1;

    // phase edges from the start of phi1
    localparam [4:0] ACQ_PHI2_START = ACQ_PHI1 + ACQ_GAP1;
    localparam [4:0] ACQ_XFER_START = ACQ_PHI2_START + ACQ_PHI2 + ACQ_GAP2;
    localparam [4:0] ACQ_PERIOD = ACQ_XFER_START + ACQ_XFER + ACQ_GAP3;

    localparam [4:0] NORMAL_PHI2_START = NORMAL_PHI1 + NORMAL_GAP1;
    localparam [4:0] NORMAL_XFER_START = NORMAL_PHI2_START + NORMAL_PHI2 + NORMAL_GAP2;
    localparam [4:0] NORMAL_PERIOD = NORMAL_XFER_START + NORMAL_XFER + NORMAL_GAP3;

    localparam [1:0] MODE_RESET = 0;
    localparam [1:0] MODE_ACQ = 1;
    localparam [1:0] MODE_NORMAL = 2;

    localparam integer ACQ_BITS = ACQ_PERIODS > 2 ? $clog2(ACQ_PERIODS) : 1;
    localparam integer LAST_ACQ = ACQ_PERIODS - 1;

    reg [1:0] mode, next_mode;
    reg [4:0] position, next_position;
    reg [ACQ_BITS-1:0] acq_done, next_acq_done;
    reg [4:0] phi1_end, phi2_start, phi2_end, xfer_start, xfer_end;

    // next state
    always @* begin
        next_mode = mode;
        next_position = position + 5'd1;
        next_acq_done = acq_done;

        case (mode)
            MODE_RESET:
                if (position == RESET_CLOCKS) begin
                    next_mode = ACQ_PERIODS > 0 ? MODE_ACQ : MODE_NORMAL;
                    next_position = 0;
                end
            MODE_ACQ:
                if (position == ACQ_PERIOD - 5'd1) begin
                    next_position = 0;
                    next_acq_done = acq_done + 1'b1;
                    if (acq_done == LAST_ACQ[ACQ_BITS-1:0])
                        next_mode = MODE_NORMAL;
                end
            default:
                if (position == NORMAL_PERIOD - 5'd1)
                    next_position = 0;
        endcase
    end

    // phase edges for the next period type
    always @* begin
        if (next_mode == MODE_NORMAL) begin
            phi1_end = NORMAL_PHI1;
            phi2_start = NORMAL_PHI2_START;
            phi2_end = NORMAL_PHI2_START + NORMAL_PHI2;
            xfer_start = NORMAL_XFER_START;
            xfer_end = NORMAL_XFER_START + NORMAL_XFER;
        end else begin
            phi1_end = ACQ_PHI1;
            phi2_start = ACQ_PHI2_START;
            phi2_end = ACQ_PHI2_START + ACQ_PHI2;
            xfer_start = ACQ_XFER_START;
            xfer_end = ACQ_XFER_START + ACQ_XFER;
        end
    end

    // The reset hold counts from zero, so the first edge after por_n rises
    // changes only position[0] and a release close to that edge can only
    // shift the sequence by one clock. That edge arms the count and rst then
    // covers RESET_CLOCKS whole clocks.
    always @(posedge clk or negedge por_n) begin
        if (!por_n) begin
            mode <= MODE_RESET;
            position <= 0;
            acq_done <= 0;
            rst <= 1'b1;
            fast <= 1'b1;
            phi1 <= 1'b0;
            phi2 <= 1'b0;
            xfer <= 1'b0;
            fs1 <= 1'b0;
            fs2 <= 1'b0;
        end else begin
            mode <= next_mode;
            position <= next_position;
            acq_done <= next_acq_done;
            rst <= next_mode == MODE_RESET;
            fast <= next_mode != MODE_NORMAL;
            phi1 <= next_mode != MODE_RESET && next_position < phi1_end;
            phi2 <= next_mode != MODE_RESET && next_position >= phi2_start && next_position < phi2_end;
            xfer <= next_mode != MODE_RESET && next_position >= xfer_start && next_position < xfer_end;
            fs1 <= next_mode != MODE_RESET && next_position < phi1_end;
            fs2 <= next_mode != MODE_RESET && next_position >= phi2_start && next_position < phi2_end;
        end
    end

endmodule
