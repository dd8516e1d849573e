// ============================================================================
// tone_check.sv                Test-mode tone sequencer and fs/4 correlator
// ============================================================================

`timescale 1ns/1ps

module tone_check (
    input  logic CLK,
    input  logic RST_N,
    input  logic TEST_EN,
    input  logic BIT,
    output logic TONE,
    output logic PASS,
    output logic DONE
);

    // ------------------------------------------------------------------------
    // Schedule, in falling clock edges after test start
    // ------------------------------------------------------------------------

    localparam int SETTLE       = 64;
    localparam int WINDOW       = 128;
    localparam int HALF         = WINDOW / 2;
    localparam int MAG_BITS     = 12;
    localparam int FIRST        = SETTLE + 1;
    localparam int LAST         = SETTLE + WINDOW;
    localparam int SQUARE_FIRST = LAST + 1;
    localparam int SQUARE_LAST  = LAST + MAG_BITS;
    localparam int FINISH       = SQUARE_LAST + 1;

    // Limits on I^2 + Q^2, 1 dB either side of (2080 x 0.495)^2
    localparam logic [24:0] POWER_LOW  = 25'd842000;
    localparam logic [24:0] POWER_HIGH = 25'd1334000;

    // Every register runs on the falling edge, mid-period, because DOUT
    // changes within 1 ns after the rising edge.

    logic [1:0]              test_sync;
    logic [1:0]              phase;
    logic [7:0]              count;
    logic                    bit_q;
    logic signed [7:0]       run_i, run_q;
    logic signed [13:0]      sum_i, sum_q;
    logic [24:0]             power;

    wire testing = test_sync[1];

    // ------------------------------------------------------------------------
    // Correlation terms
    // ------------------------------------------------------------------------

    wire [6:0] k         = 7'(count - FIRST);
    wire       in_window = (count >= FIRST) && (count <= LAST);

    wire signed [7:0] sample     = bit_q ? 8'sd1 : -8'sd1;
    wire signed [7:0] product    = k[1] ? -sample : sample;
    wire signed [7:0] term_i     = k[0] ? 8'sd0 : product;
    wire signed [7:0] term_q     = k[0] ? product : 8'sd0;
    wire signed [7:0] next_run_i = run_i + term_i;
    wire signed [7:0] next_run_q = run_q + term_q;

    // The triangle w[k] = min(k+1, 128-k) is the 64 by 65 clock boxcar
    // cascade. It is formed here as the running sum, accumulated with weight
    // w[k] - w[k+1]: -1 up to k = 62, 0 at k = 63 and +1 from k = 64.

    wire ramp_down = (k < HALF - 1);
    wire ramp_up   = (k >= HALF);

    // ------------------------------------------------------------------------
    // Magnitude, squared by shift and add
    // ------------------------------------------------------------------------

    // The window bounds |I| and |Q| by 2080, so 12 bits hold either one
    wire [13:0] abs_i = sum_i[13] ? 14'(-sum_i) : 14'(sum_i);
    wire [13:0] abs_q = sum_q[13] ? 14'(-sum_q) : 14'(sum_q);
    wire [MAG_BITS-1:0] mag_i = abs_i[MAG_BITS-1:0];
    wire [MAG_BITS-1:0] mag_q = abs_q[MAG_BITS-1:0];

    wire [3:0]  digit     = 4'(SQUARE_LAST - count);
    wire        squaring  = (count >= SQUARE_FIRST) && (count <= SQUARE_LAST);
    wire [24:0] add_i     = mag_i[digit] ? 25'(mag_i) : 25'd0;
    wire [24:0] add_q     = mag_q[digit] ? 25'(mag_q) : 25'd0;

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            test_sync <= 2'b00;
            phase     <= 2'd0;
            count     <= 8'd0;
            bit_q     <= 1'b0;
            run_i     <= '0;
            run_q     <= '0;
            sum_i     <= '0;
            sum_q     <= '0;
            power     <= '0;
            TONE      <= 1'b0;
            PASS      <= 1'b0;
            DONE      <= 1'b0;
        end else begin
            // TEST_EN comes from the tester, unrelated to CLK
            test_sync <= {test_sync[0], TEST_EN};
            bit_q     <= BIT;

            // Leaving test mode clears the result too
            if (!testing) begin
                phase <= 2'd0;
                count <= 8'd0;
                run_i <= '0;
                run_q <= '0;
                sum_i <= '0;
                sum_q <= '0;
                power <= '0;
                TONE  <= 1'b0;
                PASS  <= 1'b0;
                DONE  <= 1'b0;
            end else begin
                // Tone +, +, -, -
                phase <= phase + 2'd1;
                TONE  <= ~phase[1];

                if (count != FINISH)
                    count <= count + 8'd1;

                if (in_window) begin
                    run_i <= next_run_i;
                    run_q <= next_run_q;
                    if (ramp_down) begin
                        sum_i <= sum_i - next_run_i;
                        sum_q <= sum_q - next_run_q;
                    end else if (ramp_up) begin
                        sum_i <= sum_i + next_run_i;
                        sum_q <= sum_q + next_run_q;
                    end
                end

                if (squaring)
                    power <= {power[23:0], 1'b0} + add_i + add_q;

                if (count == FINISH && !DONE) begin
                    PASS <= (power >= POWER_LOW) && (power <= POWER_HIGH);
                    DONE <= 1'b1;
                end
            end
        end
    end

endmodule
