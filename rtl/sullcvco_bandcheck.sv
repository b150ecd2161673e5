// ----------------------------------------------------------------------------
// sullcvco_bandcheck.sv  -  band check of the VCO's sixteen bank codes
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

module sullcvco_bandcheck #(
    parameter int WINDOW = 4096,
    parameter int SETTLE = 8
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        div16,
    input  logic [3:0]  code_in,
    input  logic [15:0] max_step,
    input  logic [15:0] min_count,
    input  logic [7:0]  ratio,
    output logic [3:0]  code_out,
    output logic        busy,
    output logic        done,
    output logic        fail_missing,
    output logic        fail_order,
    output logic [3:0]  fail_code
);

    localparam int TIMER_BITS = $clog2(WINDOW > SETTLE ? WINDOW : SETTLE);

    typedef enum logic [1:0] {
        SETTLING,
        COUNTING,
        JUDGING
    } phase_t;

    // ------------------------------------------------------------------------
    // Reset synchronisers
    // ------------------------------------------------------------------------
    // Both domains are reset at once and leave reset on their own clock. A
    // still div16 keeps its own domain in reset, which reads as a count of 0.
    logic [1:0] ref_reset_chain;
    logic [1:0] div_reset_chain;
    logic       ref_reset_n;
    logic       div_reset_n;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) ref_reset_chain <= '0;
        else        ref_reset_chain <= {ref_reset_chain[0], 1'b1};
    end

    always_ff @(posedge div16 or negedge rst_n) begin
        if (!rst_n) div_reset_chain <= '0;
        else        div_reset_chain <= {div_reset_chain[0], 1'b1};
    end

    assign ref_reset_n = ref_reset_chain[1];
    assign div_reset_n = div_reset_chain[1];

    // ------------------------------------------------------------------------
    // Free-running Gray counter on div16
    // ------------------------------------------------------------------------
    // The count is kept as two bytes with a registered carry, because a
    // 16-bit increment does not fit in a div16 period at the slow corner.
    // The Gray word is registered from it one div16 cycle late, so that the
    // bus leaves flops and changes one bit at a time.
    logic [7:0]  div_low;
    logic [7:0]  div_high;
    logic        div_carry;
    logic [15:0] div_gray;

    always_ff @(posedge div16 or negedge div_reset_n) begin
        if (!div_reset_n) begin
            div_low   <= '0;
            div_high  <= '0;
            div_carry <= 1'b0;
            div_gray  <= '0;
        end else begin
            div_low   <= div_low + 8'd1;
            div_carry <= div_low == 8'hfe;
            div_high  <= div_high + {7'd0, div_carry};
            div_gray  <= {div_high, div_low} ^ ({div_high, div_low} >> 1);
        end
    end

    // ------------------------------------------------------------------------
    // Gray bus into ref_clk
    // ------------------------------------------------------------------------
    logic [15:0] gray_meta;
    logic [15:0] gray_sync;
    logic [15:0] sample;
    logic [15:0] sample_next;

    for (genvar bit_index = 0; bit_index < 16; bit_index++) begin : gray_to_binary
        assign sample_next[bit_index] = ^gray_sync[15:bit_index];
    end

    always_ff @(posedge ref_clk or negedge ref_reset_n) begin
        if (!ref_reset_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
            sample    <= '0;
        end else begin
            gray_meta <= div_gray;
            gray_sync <= gray_meta;
            sample    <= sample_next;
        end
    end

    // ------------------------------------------------------------------------
    // Judgement of one code
    // ------------------------------------------------------------------------
    logic [15:0] count;
    logic [15:0] previous_count;
    logic [15:0] previous_fall;
    logic        previous_fell;
    logic [3:0]  code;
    logic        fell;
    logic [15:0] fall;
    logic [23:0] fall_eighths;
    logic [23:0] fall_limit;
    logic        missing_now;
    logic        order_now;

    assign fell         = count < previous_count;
    assign fall         = previous_count - count;
    assign fall_eighths = {5'd0, fall, 3'd0};
    assign fall_limit   = ratio * previous_fall;

    always_comb begin
        missing_now = 1'b0;
        order_now   = 1'b0;
        if (code == 4'd0)
            missing_now = count < min_count;
        else if (!fell)
            order_now = 1'b1;
        else if (!previous_fell)
            missing_now = fall > max_step;
        else
            missing_now = fall_eighths > fall_limit;
    end

    // ------------------------------------------------------------------------
    // Sweep sequencer
    // ------------------------------------------------------------------------
    phase_t                phase;
    logic [TIMER_BITS-1:0] timer;
    logic [15:0]           open_sample;
    logic                  start_seen;

    always_ff @(posedge ref_clk or negedge ref_reset_n) begin
        if (!ref_reset_n) begin
            start_seen     <= 1'b1;
            busy           <= 1'b0;
            done           <= 1'b0;
            fail_missing   <= 1'b0;
            fail_order     <= 1'b0;
            fail_code      <= '0;
            code           <= '0;
            phase          <= SETTLING;
            timer          <= '0;
            open_sample    <= '0;
            count          <= '0;
            previous_count <= '0;
            previous_fall  <= '0;
            previous_fell  <= 1'b0;
        end else begin
            start_seen <= start;

            if (!busy) begin
                if (start && !start_seen) begin
                    busy         <= 1'b1;
                    done         <= 1'b0;
                    fail_missing <= 1'b0;
                    fail_order   <= 1'b0;
                    fail_code    <= '0;
                    code         <= '0;
                    phase        <= SETTLING;
                    timer        <= '0;
                end
            end else begin
                case (phase)
                    SETTLING: begin
                        if (timer == TIMER_BITS'(SETTLE - 1)) begin
                            open_sample <= sample;
                            phase       <= COUNTING;
                            timer       <= '0;
                        end else begin
                            timer <= timer + 1'b1;
                        end
                    end

                    COUNTING: begin
                        if (timer == TIMER_BITS'(WINDOW - 1)) begin
                            count <= sample - open_sample;
                            phase <= JUDGING;
                            timer <= '0;
                        end else begin
                            timer <= timer + 1'b1;
                        end
                    end

                    default: begin
                        if (missing_now) fail_missing <= 1'b1;
                        if (order_now)   fail_order   <= 1'b1;
                        if ((missing_now || order_now) && !fail_missing && !fail_order)
                            fail_code <= code;

                        previous_count <= count;
                        previous_fall  <= fall;
                        previous_fell  <= fell && code != 4'd0;
                        phase          <= SETTLING;

                        if (code == 4'd15) begin
                            busy <= 1'b0;
                            done <= 1'b1;
                        end else begin
                            code <= code + 4'd1;
                        end
                    end
                endcase
            end
        end
    end

    assign code_out = busy ? code : code_in;

endmodule
