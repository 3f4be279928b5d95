// Start-up sequencer, band search, lock detector and registers of the PLL.
module pll_ctrl (
    input  logic       ref_clk,
    input  logic       rst_n,              // asynchronous assert
    input  logic       div_clk,

    input  logic [1:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [8:0] reg_rdata,

    output logic       en,
    output logic [2:0] band,
    output logic [2:0] ratio,              // N - 1
    output logic       preset,
    output logic       cp_en,
    output logic       regulate,           // CTRL.regulate as applied to the regulator
    output logic [8:0] status
);

    // CONSTANTS
    localparam logic [1:0] ADDR_CTRL   = 2'd0;
    localparam logic [1:0] ADDR_RATIO  = 2'd1;
    localparam logic [1:0] ADDR_BAND   = 2'd2;
    localparam logic [1:0] ADDR_STATUS = 2'd3;

    localparam int WAIT_CYCLES     = 50;   // BIAS, SEARCH entry and preset step
    localparam int SETTLE_CYCLES   = 8;
    localparam int COUNT_CYCLES    = 32;
    localparam int CHECK_LOW       = 26;
    localparam int CHECK_HIGH      = 40;
    localparam int LOCK_WINDOWS    = 4;
    localparam int ACQUIRE_WINDOWS = 16;

    localparam logic signed [9:0] TARGET = 10'sd32;   // div edges in COUNT_CYCLES on target

    typedef enum logic [2:0] {
        OFF, BIAS, SEARCH, CHECK, PRESET, ACQUIRE, LOCKED, FAIL
    } state_t;

    // RESET
    logic reset_n;

    reset_sync ref_reset (
        .clk        (ref_clk),
        .rst_n      (rst_n),
        .sync_rst_n (reset_n)
    );

    // DIV EDGE COUNT
    logic [7:0] edge_count;

    div_edge_counter #(.WIDTH(8)) div_counter (
        .div_clk (div_clk),
        .ref_clk (ref_clk),
        .rst_n   (reset_n),
        .count   (edge_count)
    );

    // STATE
    state_t            state, state_next;
    logic [5:0]        timer, timer_next;
    logic [2:0]        code, code_next;            // band pins
    logic [1:0]        bit_index, bit_index_next;
    logic              waiting, waiting_next;      // SEARCH entry wait
    logic              check_step, check_step_next;
    logic [2:0]        best_code, best_code_next;
    logic [7:0]        best_count, best_count_next;
    logic [7:0]        start_count, start_count_next;
    logic [4:0]        windows, windows_next;      // ACQUIRE windows towards FAIL
    logic [2:0]        good_windows, good_windows_next;
    logic signed [9:0] run_diff, run_diff_next;    // ACQUIRE, current run of good windows
    logic signed [9:0] lock_diff, lock_diff_next;  // LOCKED, since the moment of lock
    logic              cal_done, cal_done_next;

    // REGISTERS
    logic       enable, auto_recal, band_override;
    logic [2:0] ratio_code;
    logic [2:0] band_reg;
    logic       lol, write_error;         // sticky

    logic       write_ctrl, write_ratio, write_band, write_status;
    logic       ratio_valid, ratio_taken;
    logic [2:0] ratio_written;            // N - 1
    logic       ratio_changed, band_changed, regulate_changed;
    logic       enable_next, override_next;
    logic [2:0] band_reg_next;
    logic       lol_set;

    assign write_ctrl   = reg_we && reg_addr == ADDR_CTRL;
    assign write_ratio  = reg_we && reg_addr == ADDR_RATIO;
    assign write_band   = reg_we && reg_addr == ADDR_BAND;
    assign write_status = reg_we && reg_addr == ADDR_STATUS;

    assign ratio_valid   = reg_wdata >= 8'd4 && reg_wdata <= 8'd8;
    assign ratio_taken   = write_ratio && ratio_valid;
    assign ratio_written = reg_wdata[2:0] - 3'd1;
    assign ratio_changed = ratio_taken && ratio_written != ratio_code;
    assign band_changed  = write_band && reg_wdata[2:0] != band_reg;
    assign regulate_changed = write_ctrl && reg_wdata[3] != regulate;

    assign enable_next   = write_ctrl ? reg_wdata[0] : enable;
    assign override_next = write_ctrl ? reg_wdata[2] : band_override;
    assign band_reg_next = write_band ? reg_wdata[2:0] : band_reg;

    // COUNTS
    logic [7:0]        window_count;
    logic signed [9:0] window_diff;
    logic signed [9:0] run_sum;
    logic signed [9:0] lock_sum;
    logic signed [9:0] best_distance;
    logic signed [9:0] next_distance;

    function automatic logic signed [9:0] magnitude(input logic signed [9:0] value);
        return value < 0 ? -value : value;
    endfunction

    assign window_count  = edge_count - start_count;
    assign window_diff   = $signed({2'b00, window_count}) - TARGET;
    assign run_sum       = run_diff + window_diff;
    assign lock_sum      = lock_diff + window_diff;
    assign best_distance = magnitude($signed({2'b00, best_count}) - TARGET);
    assign next_distance = magnitude(window_diff);

    // SETTINGS CHANGED FROM SEARCH ON
    // BAND only matters with the override set, and a write of the value already held changes nothing. In FAIL
    // every write that could matter is taken as a retry.
    logic restart;
    logic mode_step;

    assign restart = state != OFF && state != BIAS
                  && (ratio_changed
                      || (band_override && band_changed)
                      || (write_ctrl && override_next != band_override)
                      || ((state == SEARCH || state == CHECK) && regulate_changed)
                      || (state == FAIL && (ratio_taken || (band_override && write_band) || write_ctrl)));

    // A new rail moves the core and the preset together, so the band stays and only the filter is preset again.
    assign mode_step = regulate_changed && (state == PRESET || state == ACQUIRE || state == LOCKED);

    // NEXT STATE
    always_comb begin
        state_next        = state;
        timer_next        = timer + 1'b1;
        code_next         = code;
        bit_index_next    = bit_index;
        waiting_next      = waiting;
        check_step_next   = check_step;
        best_code_next    = best_code;
        best_count_next   = best_count;
        start_count_next  = start_count;
        windows_next      = windows;
        good_windows_next = good_windows;
        run_diff_next     = run_diff;
        lock_diff_next    = lock_diff;
        cal_done_next     = cal_done;
        lol_set           = 1'b0;

        if (!enable_next) begin
            state_next = OFF;
        end else if (restart) begin
            if (override_next) begin
                state_next   = PRESET;
                code_next    = band_reg_next;
                windows_next = '0;
            end else begin
                state_next = SEARCH;
            end
        end else if (mode_step) begin
            state_next   = PRESET;
            windows_next = '0;
        end else begin
            case (state)
                OFF:
                    state_next = BIAS;

                BIAS:
                    if (timer == WAIT_CYCLES - 1) begin
                        if (band_override) begin
                            state_next   = PRESET;
                            code_next    = band_reg;
                            windows_next = '0;
                        end else begin
                            state_next = SEARCH;
                        end
                    end

                SEARCH:
                    if (waiting) begin
                        if (timer == WAIT_CYCLES - 1) begin
                            waiting_next = 1'b0;
                            timer_next   = '0;
                        end
                    end else if (timer == SETTLE_CYCLES - 1) begin
                        start_count_next = edge_count;
                    end else if (timer == SETTLE_CYCLES + COUNT_CYCLES - 1) begin
                        timer_next = '0;
                        if (window_diff < 0)
                            code_next[bit_index] = 1'b0;
                        if (bit_index == 2'd0) begin
                            state_next      = CHECK;
                            check_step_next = 1'b0;
                        end else begin
                            code_next[bit_index - 1'b1] = 1'b1;
                            bit_index_next = bit_index - 1'b1;
                        end
                    end

                CHECK:
                    if (timer == SETTLE_CYCLES - 1) begin
                        start_count_next = edge_count;
                    end else if (timer == SETTLE_CYCLES + COUNT_CYCLES - 1) begin
                        timer_next = '0;
                        if (!check_step) begin
                            best_code_next  = code;
                            best_count_next = window_count;
                        end else if (next_distance < best_distance) begin
                            best_code_next  = code;
                            best_count_next = window_count;
                        end

                        // Code 7 is the slowest band, so nothing past it is tried.
                        if (!check_step && code != 3'd7) begin
                            code_next       = code + 1'b1;
                            check_step_next = 1'b1;
                        end else begin
                            code_next = best_code_next;
                            if (best_count_next < CHECK_LOW || best_count_next > CHECK_HIGH) begin
                                state_next = FAIL;
                            end else begin
                                state_next    = ACQUIRE;
                                windows_next  = '0;
                                cal_done_next = 1'b1;
                            end
                        end
                    end

                PRESET:
                    if (timer == WAIT_CYCLES - 1) begin
                        state_next    = ACQUIRE;
                        cal_done_next = 1'b1;
                    end

                ACQUIRE:
                    if (timer == COUNT_CYCLES - 1) begin
                        timer_next       = '0;
                        start_count_next = edge_count;
                        windows_next     = windows + 1'b1;
                        if (window_count == 0) begin
                            // No div edges: the core may have stopped, so preset the filter again.
                            if (windows_next == ACQUIRE_WINDOWS) state_next = FAIL;
                            else                                 state_next = PRESET;
                        end else begin
                            if (magnitude(window_diff) <= 1 && magnitude(run_sum) <= 1) begin
                                good_windows_next = good_windows + 1'b1;
                                run_diff_next     = run_sum;
                            end else begin
                                good_windows_next = '0;
                                run_diff_next     = '0;
                            end
                            if (good_windows_next == LOCK_WINDOWS) begin
                                state_next     = LOCKED;
                                lock_diff_next = '0;
                            end else if (windows_next == ACQUIRE_WINDOWS) begin
                                state_next = FAIL;
                            end
                        end
                    end

                LOCKED:
                    if (timer == COUNT_CYCLES - 1) begin
                        timer_next       = '0;
                        start_count_next = edge_count;
                        lock_diff_next   = lock_sum;
                        if (window_count == 0) begin
                            lol_set      = 1'b1;
                            state_next   = PRESET;
                            windows_next = '0;
                        end else if (magnitude(window_diff) >= 2 || magnitude(lock_sum) >= 2) begin
                            lol_set = 1'b1;

                            // A search would replace the override code, so the override always takes the preset step.
                            if (auto_recal && !band_override) begin
                                state_next = SEARCH;
                            end else begin
                                state_next   = PRESET;
                                windows_next = '0;
                            end
                        end
                    end

                FAIL: ;

                default:
                    state_next = OFF;
            endcase
        end

        // ENTRY
        if (state_next != state) begin
            timer_next       = '0;
            start_count_next = edge_count;
            if (state_next == PRESET || state_next == ACQUIRE) begin
                good_windows_next = '0;
                run_diff_next     = '0;
            end
            if (state_next == OFF || state_next == SEARCH || state_next == FAIL)
                cal_done_next = 1'b0;
        end
        if (state_next == SEARCH && (state != SEARCH || restart)) begin
            timer_next     = '0;
            code_next      = 3'b100;
            bit_index_next = 2'd2;
            waiting_next   = 1'b1;
            cal_done_next  = 1'b0;
        end
        if (state_next == PRESET && (restart || mode_step))
            timer_next = '0;
    end

    // SEQUENCER FLOPS
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            state        <= OFF;
            timer        <= '0;
            code         <= '0;
            bit_index    <= 2'd2;
            waiting      <= 1'b0;
            check_step   <= 1'b0;
            best_code    <= '0;
            best_count   <= '0;
            start_count  <= '0;
            windows      <= '0;
            good_windows <= '0;
            run_diff     <= '0;
            lock_diff    <= '0;
            cal_done     <= 1'b0;
            en           <= 1'b0;
            preset       <= 1'b0;
            cp_en        <= 1'b0;
        end else begin
            state        <= state_next;
            timer        <= timer_next;
            code         <= code_next;
            bit_index    <= bit_index_next;
            waiting      <= waiting_next;
            check_step   <= check_step_next;
            best_code    <= best_code_next;
            best_count   <= best_count_next;
            start_count  <= start_count_next;
            windows      <= windows_next;
            good_windows <= good_windows_next;
            run_diff     <= run_diff_next;
            lock_diff    <= lock_diff_next;
            cal_done     <= cal_done_next;
            en           <= state_next != OFF;
            preset       <= state_next == BIAS || state_next == SEARCH || state_next == CHECK
                            || state_next == PRESET;
            cp_en        <= state_next == ACQUIRE || state_next == LOCKED;
        end
    end

    // REGISTER FLOPS
    always_ff @(posedge ref_clk or negedge reset_n) begin
        if (!reset_n) begin
            enable        <= 1'b0;
            auto_recal    <= 1'b0;
            band_override <= 1'b0;
            regulate      <= 1'b0;
            ratio_code    <= 3'd7;
            band_reg      <= '0;
            lol           <= 1'b0;
            write_error   <= 1'b0;
        end else begin
            if (write_ctrl) begin
                enable        <= reg_wdata[0];
                auto_recal    <= reg_wdata[1];
                band_override <= reg_wdata[2];
                regulate      <= reg_wdata[3];
            end
            if (ratio_taken)
                ratio_code <= ratio_written;
            band_reg <= band_reg_next;

            // Sticky flags are cleared by writing 1, and a new event in the same cycle wins.
            if (lol_set)
                lol <= 1'b1;
            else if (write_status && reg_wdata[3])
                lol <= 1'b0;
            if (write_ratio && !ratio_valid)
                write_error <= 1'b1;
            else if (write_status && reg_wdata[4])
                write_error <= 1'b0;
        end
    end

    // OUTPUTS
    assign band   = code;
    assign ratio  = ratio_code;
    assign status = {regulate, code, write_error, lol, state == FAIL, cal_done, state == LOCKED};

    always_comb begin
        case (reg_addr)
            ADDR_CTRL:   reg_rdata = {5'b0, regulate, band_override, auto_recal, enable};
            ADDR_RATIO:  reg_rdata = {5'b0, {1'b0, ratio_code} + 4'd1};
            ADDR_BAND:   reg_rdata = {6'b0, band_reg};
            default:     reg_rdata = status;
        endcase
    end

endmodule
