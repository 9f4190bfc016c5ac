`timescale 1ns/1ps

module lamqr_seq #(
    parameter int PULLS         = 16,   // pulls in one burst
    parameter int PULL_CYCLES   = 2,    // TPULL high time, clock cycles
    parameter int REARM_CYCLES  = 2,    // margin after the count moved and PULSE fell
    parameter int TIMEOUT_CYCLES = 128, // a pull with no count by then fails the burst
    parameter int CLEAR_CYCLES  = 2,    // counter clear held this long
    parameter int STABLE_CYCLES = 4     // count unchanged this long before it is latched
) (
    input  logic       clk,
    input  logic       rst_n,   // asynchronous, active low
    input  logic       test,    // asynchronous; its rising edge starts a burst
    input  logic       pulse,   // the pixel's PULSE, asynchronous, possibly shorter than a clock period
    output logic       tpull,   // one test pull per high phase
    output logic       pass,    // count == PULLS and no pull timed out
    output logic       done,    // count and pass are valid
    output logic [4:0] count    // PULSE rising edges counted in the last burst
);
    // d_cosim (ivlng) takes the inputs, then the outputs, each in declaration order, a vector's bits
    // most significant first: keep this port order

    // PULSE's own domain: a Gray counter of its rising edges
    logic       cnt_clr;        // from the sequencer's own flop, so it never glitches
    logic [4:0] pc_bin, pc_gray;
    wire        pc_rst_n = rst_n & ~cnt_clr;

    always_ff @(posedge pulse or negedge pc_rst_n) begin
        if (!pc_rst_n) begin
            pc_bin  <= '0;
            pc_gray <= '0;
        end else begin
            pc_bin  <= pc_bin + 5'd1;
            pc_gray <= (pc_bin + 5'd1) ^ ((pc_bin + 5'd1) >> 1);
        end
    end

    // synchronisers
    logic [4:0] g_s1, g_s2;     // two flops on every Gray bit
    logic [2:0] test_s;         // two synchronising flops and one for the edge
    logic [1:0] pulse_s;        // two synchronising flops

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            g_s1    <= '0;
            g_s2    <= '0;
            test_s  <= '0;
            pulse_s <= '0;
        end else begin
            g_s1    <= pc_gray;
            g_s2    <= g_s1;
            test_s  <= {test_s[1:0], test};
            pulse_s <= {pulse_s[0], pulse};
        end
    end

    wire test_rise = test_s[1] & ~test_s[2];
    wire pulse_low = ~pulse_s[1];

    // gray to binary
    logic [4:0] cnt_s;
    always_comb
        for (int i = 0; i < 5; i++) cnt_s[i] = ^(g_s2 >> i);

    // sequencer
    typedef enum logic [2:0] {IDLE, CLEAR, PULL, WAIT, REARM, SETTLE} state_t;
    state_t     state;
    logic [7:0] timer;          // cycles in the current step; also the pull's time-out
    logic [4:0] pulls;          // pulls fired so far
    logic [4:0] cnt_at_pull;    // the synchronised count when this pull started
    logic [4:0] cnt_last;       // for the stability check
    logic [7:0] settle_age;     // cycles in SETTLE
    logic       timed_out;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            timer       <= '0;
            pulls       <= '0;
            cnt_at_pull <= '0;
            cnt_last    <= '0;
            settle_age  <= '0;
            timed_out   <= 1'b0;
            cnt_clr     <= 1'b0;
            tpull       <= 1'b0;
            count       <= '0;
            pass        <= 1'b0;
            done        <= 1'b0;
        end else begin
            timer <= timer + 8'd1;
            case (state)
                IDLE: if (test_rise) begin
                    state     <= CLEAR;
                    timer     <= '0;
                    cnt_clr   <= 1'b1;
                    pulls     <= '0;
                    timed_out <= 1'b0;
                    done      <= 1'b0;
                    pass      <= 1'b0;
                    count     <= '0;
                end
                // hold the clear, then let the synchronisers read zero
                CLEAR: begin
                    if (timer == CLEAR_CYCLES - 1) cnt_clr <= 1'b0;
                    if (timer == CLEAR_CYCLES + 2) begin
                        state       <= PULL;
                        timer       <= '0;
                        tpull       <= 1'b1;
                        cnt_at_pull <= cnt_s;
                        pulls       <= pulls + 5'd1;
                    end
                end
                PULL: if (timer == PULL_CYCLES - 1) begin
                    state <= WAIT;
                    tpull <= 1'b0;
                end
                // the timer runs on from the pull's start
                WAIT: begin
                    if (cnt_s != cnt_at_pull && pulse_low) begin
                        state <= REARM;
                        timer <= '0;
                    end else if (timer == TIMEOUT_CYCLES - 1) begin
                        state      <= SETTLE;
                        timer      <= '0;
                        settle_age <= '0;
                        timed_out  <= 1'b1;
                        cnt_last   <= cnt_s;
                    end
                end
                REARM: if (timer == REARM_CYCLES - 1) begin
                    timer <= '0;
                    if (pulls == PULLS) begin
                        state      <= SETTLE;
                        settle_age <= '0;
                        cnt_last   <= cnt_s;
                    end else begin
                        state       <= PULL;
                        tpull       <= 1'b1;
                        cnt_at_pull <= cnt_s;
                        pulls       <= pulls + 5'd1;
                    end
                end
                // latch once the count has stood still with PULSE low; a PULSE held high (IBDT
                // open) or a count still moving after TIMEOUT_CYCLES fails the burst
                SETTLE: begin
                    cnt_last   <= cnt_s;
                    settle_age <= settle_age + 8'd1;
                    if (settle_age == TIMEOUT_CYCLES - 1) begin
                        state <= IDLE;
                        count <= cnt_s;
                        pass  <= 1'b0;
                        done  <= 1'b1;
                    end else if (cnt_s != cnt_last || !pulse_low) begin
                        timer <= '0;
                    end else if (timer == STABLE_CYCLES - 1) begin
                        state <= IDLE;
                        count <= cnt_s;
                        pass  <= (cnt_s == PULLS) && !timed_out;
                        done  <= 1'b1;
                    end
                end
                default: state <= IDLE;
            endcase
        end
    end

endmodule
