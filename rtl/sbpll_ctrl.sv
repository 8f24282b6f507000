// =============================================================================
// sbpll_ctrl.sv  Sequencer, band search, lock, holdover and registers
// =============================================================================

module sbpll_ctrl (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       fb_clk,
    input  logic       early,
    input  logic       late,
    input  logic       hold,
    input  logic       duty_lo,
    input  logic       duty_hi,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    input  logic       reg_re,
    output logic [7:0] reg_rdata,
    output logic [2:0] band,
    output logic [3:0] div_p,
    output logic       pump_en,
    output logic       preset,
    output logic       div_rst,
    output logic       arm,
    output logic       clear,
    output logic       duty_en,
    output logic       lock
);

    // -------------------------------------------------------------------------
    // Constants
    // -------------------------------------------------------------------------

    // Reference cycles
    localparam int BIAS_CYCLES    = 8;
    localparam int STEP_CYCLES    = 20;
    localparam int COUNT_START    = 4;
    localparam int REALIGN_CYCLES = 2;
    localparam int ACQUIRE_CYCLES = 256;
    localparam int RELOCK_CYCLES  = 64;
    localparam int LOCK_CYCLES    = 8;
    localparam int LOSS_CYCLES    = 4;
    localparam int BLANK_CYCLES   = 3;

    // Divider edges
    localparam int WINDOW_EDGES   = 16;
    localparam int LOSS_EDGES     = 2;
    localparam int CYCLE_EDGES    = 4;
    localparam int STALL_EDGES    = 16;
    localparam int FERR_EDGES     = 1024;

    // Register addresses
    localparam logic [3:0] ADDR_CTRL   = 4'd0;
    localparam logic [3:0] ADDR_DIV    = 4'd1;
    localparam logic [3:0] ADDR_BAND   = 4'd2;
    localparam logic [3:0] ADDR_STATUS = 4'd3;
    localparam logic [3:0] ADDR_FERR   = 4'd4;
    localparam logic [3:0] ADDR_DUTY   = 4'd5;

    typedef enum logic [2:0] {
        RESET   = 3'd0,
        SEARCH  = 3'd1,
        REALIGN = 3'd2,
        ACQUIRE = 3'd3,
        LOCKED  = 3'd4,
        HOLD    = 3'd5,
        RELOCK  = 3'd6
    } state_t;

    function automatic logic [4:0] gray_to_binary(input logic [4:0] gray);
        logic [4:0] binary;
        binary[4] = gray[4];
        for (int i = 3; i >= 0; i--)
            binary[i] = binary[i + 1] ^ gray[i];
        return binary;
    endfunction

    function automatic logic [8:0] distance(input logic [8:0] count);
        return (count >= 9'(WINDOW_EDGES)) ? count - 9'(WINDOW_EDGES) : 9'(WINDOW_EDGES) - count;
    endfunction

    // -------------------------------------------------------------------------
    // Reset release
    // -------------------------------------------------------------------------

    logic [1:0] reset_pipe;
    logic       rst_ref_n;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) reset_pipe <= '0;
        else        reset_pipe <= {reset_pipe[0], 1'b1};

    assign rst_ref_n = reset_pipe[1];

    // -------------------------------------------------------------------------
    // Divider edge counter (fb_clk domain)
    // -------------------------------------------------------------------------

    // The counter's reset is released without a synchroniser because div_rst
    // holds the divider, and so fb_clk, still while rst_n rises.
    logic [4:0] fb_count;
    logic [4:0] fb_gray;
    logic [4:0] fb_next;

    assign fb_next = fb_count + 5'd1;

    always_ff @(posedge fb_clk or negedge rst_n)
        if (!rst_n) begin
            fb_count <= '0;
            fb_gray  <= '0;
        end else begin
            fb_count <= fb_next;
            fb_gray  <= fb_next ^ (fb_next >> 1);
        end

    // -------------------------------------------------------------------------
    // Reference stall seen from the fb_clk domain
    // -------------------------------------------------------------------------

    // A 3-bit Gray tick of the reference domain changes between any two fb edges
    // less than 8 reference cycles apart, so with a live reference the fb domain
    // never counts STALL_EDGES edges without a change.
    logic [2:0] ref_tick, ref_gray;
    logic [2:0] tick_meta, tick_sync, tick_last;
    logic [3:0] idle_edges;
    logic       stall;

    always_ff @(posedge ref_clk or negedge rst_ref_n)
        if (!rst_ref_n) begin
            ref_tick <= '0;
            ref_gray <= '0;
        end else begin
            ref_tick <= ref_tick + 3'd1;
            ref_gray <= (ref_tick + 3'd1) ^ ((ref_tick + 3'd1) >> 1);
        end

    always_ff @(posedge fb_clk or negedge rst_n)
        if (!rst_n) begin
            tick_meta  <= '0;
            tick_sync  <= '0;
            tick_last  <= '0;
            idle_edges <= '0;
            stall      <= 1'b0;
        end else begin
            tick_meta <= ref_gray;
            tick_sync <= tick_meta;
            tick_last <= tick_sync;
            if (tick_sync != tick_last) begin
                idle_edges <= '0;
                stall      <= 1'b0;
            end else if (idle_edges == 4'(STALL_EDGES - 1)) begin
                stall      <= 1'b1;
            end else begin
                idle_edges <= idle_edges + 4'd1;
            end
        end

    // -------------------------------------------------------------------------
    // Synchronisers
    // -------------------------------------------------------------------------

    logic [4:0] gray_meta, gray_sync;
    logic [5:0] flag_meta, flag_sync;
    logic [4:0] count_seen;
    logic [4:0] fb_delta;
    logic       early_sync, late_sync, hold_sync, duty_lo_sync, duty_hi_sync, stall_sync;

    always_ff @(posedge ref_clk or negedge rst_ref_n)
        if (!rst_ref_n) begin
            gray_meta  <= '0;
            gray_sync  <= '0;
            flag_meta  <= '0;
            flag_sync  <= '0;
            count_seen <= '0;
        end else begin
            gray_meta  <= fb_gray;
            gray_sync  <= gray_meta;
            flag_meta  <= {stall, duty_hi, duty_lo, hold, late, early};
            flag_sync  <= flag_meta;
            count_seen <= gray_to_binary(gray_sync);
        end

    assign fb_delta = gray_to_binary(gray_sync) - count_seen;
    assign {stall_sync, duty_hi_sync, duty_lo_sync, hold_sync, late_sync, early_sync} = flag_sync;

    // -------------------------------------------------------------------------
    // Register fields
    // -------------------------------------------------------------------------

    logic       enable, manual, restart, divide_taken, restart_request;
    logic [4:0] divide;
    logic [2:0] manual_band;
    logic       lock_lost, ref_lost, refused, cal_fail;
    logic       duty_lo_seen, duty_hi_seen;
    logic [7:0] ferr;

    assign restart      = reg_we && reg_addr == ADDR_CTRL && reg_wdata[2];
    assign divide_taken = reg_we && reg_addr == ADDR_DIV && reg_wdata >= 8'd16 && reg_wdata <= 8'd28;

    // -------------------------------------------------------------------------
    // Lock window and count window
    // -------------------------------------------------------------------------

    state_t     state, state_next;
    logic       release_now;
    logic [1:0] blank, window_skip;
    logic [3:0] in_window;
    logic [2:0] out_window;
    logic [3:0] window_timer;
    logic [8:0] window_count, window_total;
    logic       out_of_window, lock_gained, window_lost, flags_lost, hold_seen;

    assign out_of_window = early_sync || late_sync;
    assign lock_gained   = blank == 0 && !out_of_window && in_window == 4'(LOCK_CYCLES - 1);
    assign flags_lost    = blank == 0 && out_of_window && out_window == 3'(LOSS_CYCLES - 1);
    assign window_total  = window_count + 9'(fb_delta);
    assign window_lost   = window_skip == 0 && window_timer == 4'(WINDOW_EDGES - 1) && distance(window_total) >= 9'(LOSS_EDGES);
    assign hold_seen     = blank == 0 && hold_sync;

    // The flags and hold seen in the first cycles after a release are the
    // synchronisers' old values, so both counters start after a blank.
    always_ff @(posedge ref_clk or negedge rst_ref_n)
        if (!rst_ref_n) begin
            blank      <= '0;
            in_window  <= '0;
            out_window <= '0;
        end else if (release_now) begin
            blank      <= 2'(BLANK_CYCLES);
            in_window  <= '0;
            out_window <= '0;
        end else if (blank != 0) begin
            blank      <= blank - 2'd1;
        end else if (out_of_window) begin
            in_window  <= '0;
            out_window <= (out_window == 3'(LOSS_CYCLES)) ? out_window : out_window + 3'd1;
        end else begin
            in_window  <= (in_window == 4'(LOCK_CYCLES)) ? in_window : in_window + 4'd1;
            out_window <= '0;
        end

    // Edge counts reach this domain two cycles late, so a window that restarts
    // on a release skips two counts, which belong to the cycles before it.
    always_ff @(posedge ref_clk or negedge rst_ref_n)
        if (!rst_ref_n) begin
            window_skip  <= '0;
            window_timer <= '0;
            window_count <= '0;
        end else if (release_now) begin
            window_skip  <= 2'd2;
            window_timer <= '0;
            window_count <= '0;
        end else if (window_skip != 0) begin
            window_skip  <= window_skip - 2'd1;
        end else begin
            window_timer <= window_timer + 4'd1;
            window_count <= (window_timer == 4'(WINDOW_EDGES - 1)) ? '0 : window_total;
        end

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------

    logic [8:0] timer;
    logic [6:0] relock_timer;
    logic [1:0] step;
    logic [2:0] result;
    logic [8:0] step_count, step_total;
    logic [8:0] count_low, count_high;
    logic       step_done, step_spoiled, relock_expired, acquire_expired, lost_now;

    assign step_total      = step_count + 9'(fb_delta);
    assign step_done       = timer == 9'(STEP_CYCLES - 1);
    assign relock_expired  = relock_timer == 7'(RELOCK_CYCLES - 1);
    assign acquire_expired = state == ACQUIRE && !lock_gained && timer == 9'(ACQUIRE_CYCLES - 1);
    assign lost_now        = state == LOCKED && !hold_seen && (flags_lost || window_lost);

    // A new ratio restarts the sequence, so a search never runs on the old one.
    // In RESET the search has not started and follows with the new ratio anyway.
    assign restart_request = (restart || divide_taken) && state != RESET;

    // The fb counter runs on while the reference is missing, so the first cycle
    // after a gap carries the gap's edges modulo 32. A cycle with more edges than
    // the fastest fb can give, or a stall seen by the fb domain, restarts the step.
    assign step_spoiled = state == SEARCH && !manual && (fb_delta > 5'(CYCLE_EDGES) || stall_sync);

    always_comb begin
        state_next = state;
        case (state)
            RESET:   if (timer == 9'(BIAS_CYCLES - 1))                  state_next = SEARCH;
            SEARCH:  if (manual || (step == 2'd3 && step_done))          state_next = REALIGN;
            REALIGN: if (timer == 9'(REALIGN_CYCLES - 1))                state_next = ACQUIRE;
            ACQUIRE: if (lock_gained)                                    state_next = LOCKED;
                     else if (timer == 9'(ACQUIRE_CYCLES - 1))           state_next = SEARCH;
            LOCKED:  if (hold_seen)                                      state_next = HOLD;
                     else if (lost_now)                                  state_next = SEARCH;
            HOLD:    if (relock_expired)                                 state_next = SEARCH;
                     else if (timer == 9'(REALIGN_CYCLES - 1))           state_next = RELOCK;
            RELOCK:  if (hold_seen)                                      state_next = HOLD;
                     else if (lock_gained)                               state_next = LOCKED;
                     else if (relock_expired)                            state_next = SEARCH;
            default:                                                     state_next = RESET;
        endcase
        if (!enable)
            state_next = RESET;
        else if (restart_request)
            state_next = SEARCH;
    end

    assign release_now = (state == REALIGN && state_next == ACQUIRE) ||
                         (state == HOLD && state_next == RELOCK);

    // Search decision
    logic       slow;
    logic [2:0] trial_bit, kept, neighbour, chosen;
    logic [8:0] low, high;
    logic       pick_high;

    assign slow      = step_total < 9'(WINDOW_EDGES);
    assign trial_bit = 3'b100 >> step;
    assign kept      = slow ? band : band & ~trial_bit;
    assign neighbour = (slow && band != 3'd7) ? band + 3'd1 : kept;
    assign low       = (band == result) ? step_total : count_low;
    assign high      = (band == result) ? count_high : step_total;
    assign pick_high = result != 3'd7 && distance(high) < distance(low);
    assign chosen    = pick_high ? result + 3'd1 : result;

    always_ff @(posedge ref_clk or negedge rst_ref_n)
        if (!rst_ref_n) begin
            state        <= RESET;
            timer        <= '0;
            relock_timer <= '0;
            step         <= '0;
            result       <= '0;
            step_count   <= '0;
            count_low    <= '0;
            count_high   <= '0;
            cal_fail     <= 1'b0;
            band         <= 3'd4;
            pump_en      <= 1'b0;
            preset       <= 1'b1;
            div_rst      <= 1'b1;
            arm          <= 1'b0;
            clear        <= 1'b0;
        end else begin
            state <= state_next;

            // Timers
            if (state_next != state || !enable || (state == SEARCH && (step_done || step_spoiled || restart_request)))
                timer <= '0;
            else
                timer <= timer + 9'd1;

            if (state == LOCKED && state_next == HOLD)
                relock_timer <= '0;
            else if ((state == HOLD || state == RELOCK) && !relock_expired)
                relock_timer <= relock_timer + 7'd1;

            // Search
            if (state_next == RESET) begin
                band       <= 3'd4;
            end else if (state_next == SEARCH && (state != SEARCH || restart_request)) begin
                step       <= '0;
                result     <= '0;
                step_count <= '0;
                band       <= manual ? manual_band : 3'd4;
            end else if (state == SEARCH && manual) begin
                band       <= manual_band;
            end else if (step_spoiled) begin
                step_count <= '0;
            end else if (state == SEARCH) begin
                step_count <= (timer < 9'(COUNT_START)) ? '0 : step_total;
                if (step_done) begin
                    step <= step + 2'd1;
                    if (step != 2'd3) begin
                        result <= kept;
                        if (slow) count_low  <= step_total;
                        else      count_high <= step_total;
                    end
                    case (step)
                        2'd0, 2'd1: band <= kept | (trial_bit >> 1);
                        2'd2:       band <= neighbour;
                        default:    band <= chosen;
                    endcase
                end
            end else if (manual) begin
                band <= manual_band;
            end

            // Target out of reach
            if (state_next == RESET || state_next == LOCKED || divide_taken)
                cal_fail <= 1'b0;
            else if (acquire_expired)
                cal_fail <= 1'b1;

            // Analog controls
            pump_en <= state_next == ACQUIRE || state_next == LOCKED || state_next == RELOCK;
            preset  <= state_next == RESET || state_next == SEARCH || state_next == REALIGN;
            div_rst <= state_next == RESET || state_next == REALIGN || state_next == HOLD;
            arm     <= state_next == LOCKED || state_next == HOLD || state_next == RELOCK;
            clear   <= release_now;
        end

    // hold stops the reference, and with it this domain, so lock is gated by
    // the raw input rather than by a synchronised copy.
    assign lock = state == LOCKED && !hold;

    // -------------------------------------------------------------------------
    // Frequency error monitor
    // -------------------------------------------------------------------------

    logic [9:0]         ferr_timer;
    logic [15:0]        ferr_count, ferr_total;
    logic signed [16:0] ferr_error;

    assign ferr_total = ferr_count + 16'(fb_delta);
    assign ferr_error = $signed({1'b0, ferr_total}) - 17'sd1024;

    always_ff @(posedge ref_clk or negedge rst_ref_n)
        if (!rst_ref_n) begin
            ferr_timer <= '0;
            ferr_count <= '0;
            ferr       <= '0;
        end else begin
            ferr_timer <= ferr_timer + 10'd1;
            if (ferr_timer == 10'(FERR_EDGES - 1)) begin
                ferr_count <= '0;
                if (ferr_error > 17'sd127)
                    ferr <= 8'h7f;
                else if (ferr_error < -17'sd128)
                    ferr <= 8'h80;
                else
                    ferr <= ferr_error[7:0];
            end else begin
                ferr_count <= ferr_total;
            end
        end

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------

    logic write_status, write_duty;

    assign write_status = reg_we && reg_addr == ADDR_STATUS;
    assign write_duty   = reg_we && reg_addr == ADDR_DUTY;

    always_ff @(posedge ref_clk or negedge rst_ref_n)
        if (!rst_ref_n) begin
            enable      <= 1'b1;
            manual      <= 1'b0;
            duty_en     <= 1'b0;
            divide      <= 5'd28;
            manual_band <= 3'd4;
            refused     <= 1'b0;
        end else begin
            if (write_status && reg_wdata[4])
                refused <= 1'b0;
            if (reg_we)
                case (reg_addr)
                    ADDR_CTRL: begin
                        enable  <= reg_wdata[0];
                        manual  <= reg_wdata[1];
                        duty_en <= reg_wdata[3];
                    end
                    ADDR_DIV:
                        if (reg_wdata >= 8'd16 && reg_wdata <= 8'd28) divide <= reg_wdata[4:0];
                        else                                          refused <= 1'b1;
                    ADDR_BAND:
                        if (reg_wdata <= 8'd7) manual_band <= reg_wdata[2:0];
                        else                   refused <= 1'b1;
                    default: ;
                endcase
        end

    assign div_p = 4'(divide - 5'd16);

    // Sticky bits clear on a written one, and a new event wins over the clear
    always_ff @(posedge ref_clk or negedge rst_ref_n)
        if (!rst_ref_n) begin
            lock_lost    <= 1'b0;
            ref_lost     <= 1'b0;
            duty_lo_seen <= 1'b0;
            duty_hi_seen <= 1'b0;
        end else begin
            lock_lost    <= lost_now || (lock_lost && !(write_status && reg_wdata[1]));
            ref_lost     <= (state != HOLD && state_next == HOLD) || (ref_lost && !(write_status && reg_wdata[2]));
            duty_lo_seen <= duty_lo_sync || (duty_lo_seen && !(write_duty && reg_wdata[0]));
            duty_hi_seen <= duty_hi_sync || (duty_hi_seen && !(write_duty && reg_wdata[1]));
        end

    always_ff @(posedge ref_clk or negedge rst_ref_n)
        if (!rst_ref_n)
            reg_rdata <= '0;
        else if (reg_re)
            case (reg_addr)
                ADDR_CTRL:   reg_rdata <= {4'd0, duty_en, 1'b0, manual, enable};
                ADDR_DIV:    reg_rdata <= {3'd0, divide};
                ADDR_BAND:   reg_rdata <= {5'd0, band};
                ADDR_STATUS: reg_rdata <= {state, refused, cal_fail, ref_lost, lock_lost, state == LOCKED && !hold_sync};
                ADDR_FERR:   reg_rdata <= ferr;
                ADDR_DUTY:   reg_rdata <= {6'd0, duty_hi_seen, duty_lo_seen};
                default:     reg_rdata <= '0;
            endcase

endmodule
