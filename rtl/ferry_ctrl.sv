// Ferry-TXclock calibration and lock control

module ferry_sync #(
    parameter int WIDTH = 1
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);
    logic [WIDTH-1:0] meta;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            meta <= '0;
            q    <= '0;
        end else begin
            meta <= d;
            q    <= meta;
        end
endmodule

module ferry_reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic rst_sync_n
);
    logic meta;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            meta       <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            meta       <= 1'b1;
            rst_sync_n <= meta;
        end
endmodule

module ferry_gray_counter #(
    parameter int WIDTH = 8
) (
    input  logic             clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] gray
);
    logic             rst_sync_n;
    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] count_next;

    ferry_reset_sync reset_sync (.clk(clk), .rst_n(rst_n), .rst_sync_n(rst_sync_n));

    assign count_next = count + 1'b1;

    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            count <= '0;
            gray  <= '0;
        end else begin
            count <= count_next;
            gray  <= count_next ^ (count_next >> 1);
        end
endmodule

module ferry_ctrl #(
    parameter logic [7:0]  ID_VALUE       = 8'hF3,
    parameter logic [15:0] KCAL_RESET     = 16'd12039,
    parameter logic [7:0]  TIMEOUT_RESET  = 8'd16,
    parameter int          START_CYCLES   = 224,
    parameter int          SWITCH_CYCLES  = 8,
    parameter int          TAP_CYCLES     = 16,
    parameter int          SEARCH_CYCLES  = 32,
    parameter int          GAIN_CYCLES    = 192,
    parameter int          RETURN_CYCLES  = 8,
    parameter int          LOCK_CYCLES    = 128,
    parameter int          PE_CYCLES      = 128,
    parameter int          SEARCH_TARGET  = 64,
    parameter int          NEAR_TARGET    = 256,
    parameter int          DELTA_FLOOR    = 16,
    parameter int          CODE_BITS      = 6,
    parameter int          CODE_LIMIT     = 75
) (
    input  logic       rst_n,

    // reference domain
    input  logic       ref_clk,
    input  logic       fb,
    input  logic       div4,
    input  logic       div16,
    input  logic       pe,
    output logic       pe_clr,
    output logic       en,
    output logic       pfd_en,
    output logic       settle,
    output logic [2:0] band,
    output logic [CODE_BITS-1:0] code,
    output logic [4:0] sel,
    output logic       locked,

    // APB
    input  logic       pclk,
    input  logic       psel,
    input  logic       penable,
    input  logic       pwrite,
    input  logic [3:0] paddr,
    input  logic [7:0] pwdata,
    output logic [7:0] prdata,
    output logic       pready,
    output logic       pslverr
);
    typedef enum logic [3:0] {
        IDLE      = 4'd0,
        START     = 4'd1,
        SEARCH    = 4'd2,
        NEAR      = 4'd3,
        RANGE     = 4'd4,
        GAIN_LOW  = 4'd5,
        GAIN_HIGH = 4'd6,
        RETURN    = 4'd7,
        TRACK     = 4'd8,
        FAIL      = 4'd9
    } state_t;

    localparam logic [4:0] TAP_BOTTOM = 5'b00001;
    localparam logic [4:0] TAP_LOW    = 5'b00010;
    localparam logic [4:0] TAP_MIDDLE = 5'b00100;
    localparam logic [4:0] TAP_HIGH   = 5'b01000;
    localparam logic [4:0] TAP_TOP    = 5'b10000;

    localparam int                   CODE_MAX  = (1 << CODE_BITS) - 1;
    localparam logic [CODE_BITS-1:0] CODE_FULL = '1;

    localparam logic [2:0] ERROR_NONE      = 3'd0;
    localparam logic [2:0] ERROR_REF_LOW   = 3'd1;
    localparam logic [2:0] ERROR_REF_HIGH  = 3'd2;
    localparam logic [2:0] ERROR_GAIN      = 3'd3;
    localparam logic [2:0] ERROR_NO_REF    = 3'd4;

    // Synchronise the resets
    logic rst_ref_n, rst_bus_n;

    ferry_reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(rst_ref_n));
    ferry_reset_sync bus_reset (.clk(pclk), .rst_n(rst_n), .rst_sync_n(rst_bus_n));

    // Count the dividers in their own domains
    logic [13:0] div4_gray;
    logic [11:0] div16_gray;
    logic [7:0]  fb_gray;

    ferry_gray_counter #(.WIDTH(14)) div4_counter (.clk(div4), .rst_n(rst_n), .gray(div4_gray));
    ferry_gray_counter #(.WIDTH(12)) div16_counter (.clk(div16), .rst_n(rst_n), .gray(div16_gray));
    ferry_gray_counter #(.WIDTH(8)) fb_counter (.clk(fb), .rst_n(rst_n), .gray(fb_gray));

    function automatic logic [13:0] gray_to_binary(input logic [13:0] value);
        logic [13:0] result;
        result[13] = value[13];
        for (int i = 12; i >= 0; i--)
            result[i] = result[i+1] ^ value[i];
        return result;
    endfunction

    // Bus registers
    logic        ctrl_run, ctrl_auto, ctrl_manual, ctrl_hold;
    logic [2:0]  band_reg;
    logic [7:0]  pump_reg;
    logic [15:0] kcal_reg;
    logic [7:0]  timeout_reg;
    logic        lost_flag, no_ref;
    logic        bus_write;

    // Status crossing into the bus domain
    logic        locked_bus, cal_done_bus, cal_error_bus;
    logic [2:0]  error_bus;
    logic [3:0]  state_bus;
    logic [2:0]  band_bus;
    logic [CODE_BITS-1:0] code_bus;
    logic [11:0] gain_bus;
    logic        lost_toggle_bus, beat_bus;
    logic        ref_lost;

    // Reference domain state
    state_t      state;
    logic [7:0]  timer;
    logic        counting;
    logic [1:0]  step;
    logic [2:0]  band_q, band_best;
    logic [CODE_BITS-1:0] code_q, code_cal, code_manual;
    logic [4:0]  sel_q;
    logic        settle_q, cal_done_q;
    logic [2:0]  error_q;
    logic [13:0] count_start, count_low, count_best;
    logic [11:0] delta_q;
    logic        lost_toggle, beat;
    logic [2:0]  beat_count;
    logic        lock_fault, locked_q;
    logic        open_q;
    logic        rst_loop_n;

    // Lock detector
    logic [7:0] fb_meta, fb_sync, fb_value, fb_previous, fb_step;
    logic       pe_sample, released, started;
    logic [7:0] difference, difference_next;
    logic [7:0] clean_count;
    logic [7:0] pe_count;
    logic       pfd_en_q;
    logic       slip, pe_timeout, lose_lock;

    // Divider of the trim
    logic [16:0] quotient, numerator;
    logic [12:0] remainder;
    logic [4:0]  divide_bits;
    logic        dividing;
    logic [13:0] trial;

    // Controls crossing into the reference domain
    logic        run_ref, auto_ref, manual_ref, hold_ref;
    logic [2:0]  band_reg_ref;
    logic [7:0]  pump_reg_ref;
    logic [15:0] kcal_ref;

    // APB registers

    assign pready    = 1'b1;
    assign pslverr   = 1'b0;
    assign bus_write = psel & penable & pwrite;

    ferry_sync #(.WIDTH(1)) locked_to_bus (.clk(pclk), .rst_n(rst_bus_n), .d(locked_q), .q(locked_bus));
    ferry_sync #(.WIDTH(1)) lost_to_bus (.clk(pclk), .rst_n(rst_bus_n), .d(lost_toggle), .q(lost_toggle_bus));
    ferry_sync #(.WIDTH(1)) beat_to_bus (.clk(pclk), .rst_n(rst_bus_n), .d(beat), .q(beat_bus));

    // Hand the multi-bit status over as one word. The held word stays still from
    // the request toggle until the bus has taken it, so no field is read mid-change.
    localparam int STATUS_BITS = 4 + 3 + 1 + 3 + CODE_BITS + 12;

    logic [STATUS_BITS-1:0] status_ref, status_held, status_bus;
    logic                   status_request, status_request_bus, status_taken, status_taken_ref;

    assign status_ref = {state, error_q, cal_done_q, band_q, code_q, delta_q};

    always_ff @(posedge ref_clk or negedge rst_ref_n)
        if (!rst_ref_n) begin
            status_held    <= '0;
            status_request <= 1'b0;
        end else if (status_taken_ref == status_request) begin
            status_held    <= status_ref;
            status_request <= ~status_request;
        end

    ferry_sync #(.WIDTH(1)) request_to_bus (.clk(pclk), .rst_n(rst_bus_n), .d(status_request), .q(status_request_bus));

    always_ff @(posedge pclk or negedge rst_bus_n)
        if (!rst_bus_n) begin
            status_bus   <= '0;
            status_taken <= 1'b0;
        end else if (status_request_bus != status_taken) begin
            status_bus   <= status_held;
            status_taken <= status_request_bus;
        end

    ferry_sync #(.WIDTH(1)) taken_to_ref (.clk(ref_clk), .rst_n(rst_ref_n), .d(status_taken), .q(status_taken_ref));

    assign {state_bus, error_bus, cal_done_bus, band_bus, code_bus, gain_bus} = status_bus;
    assign cal_error_bus = error_bus != ERROR_NONE;

    // Watch for reference beats and lost toggles
    logic       beat_seen, lost_seen, beat_changed, ref_lost_next;
    logic [7:0] idle_count;

    assign beat_changed  = beat_bus != beat_seen;
    assign ref_lost_next = !beat_changed && idle_count >= timeout_reg;

    always_ff @(posedge pclk or negedge rst_bus_n)
        if (!rst_bus_n) begin
            beat_seen  <= 1'b0;
            lost_seen  <= 1'b0;
            idle_count <= '0;
            ref_lost   <= 1'b0;
            no_ref     <= 1'b0;
            lost_flag  <= 1'b0;
        end else begin
            beat_seen <= beat_bus;
            lost_seen <= lost_toggle_bus;
            ref_lost  <= ref_lost_next;

            // Start from three because a beat spends up to three bus cycles in the
            // synchroniser and the edge detector before it is seen here.
            if (beat_changed)
                idle_count <= 8'd3;
            else if (idle_count != 8'hFF)
                idle_count <= idle_count + 1'b1;

            if (bus_write && paddr == 4'h2)
                no_ref <= 1'b0;
            else if (ref_lost_next)
                no_ref <= 1'b1;

            if (bus_write && paddr == 4'h1 && pwdata[1])
                lost_flag <= 1'b0;
            else if (lost_toggle_bus != lost_seen || (ref_lost_next && !ref_lost && locked_bus))
                lost_flag <= 1'b1;
        end

    // Open the loop at once when the reference is lost. The flag resets the
    // sequencer and the lock detector without their clock and is released through
    // a synchroniser once beats return, so calibration runs again from the start.
    logic loop_rst_n;

    assign loop_rst_n = rst_n & ~ref_lost;

    ferry_reset_sync loop_reset (.clk(ref_clk), .rst_n(loop_rst_n), .rst_sync_n(rst_loop_n));

    // Write the control registers
    always_ff @(posedge pclk or negedge rst_bus_n)
        if (!rst_bus_n) begin
            ctrl_run    <= 1'b1;
            ctrl_auto   <= 1'b1;
            ctrl_manual <= 1'b0;
            ctrl_hold   <= 1'b0;
            band_reg    <= '0;
            pump_reg    <= '0;
            kcal_reg    <= KCAL_RESET;
            timeout_reg <= TIMEOUT_RESET;
        end else if (bus_write) begin
            case (paddr)
                4'h0: {ctrl_hold, ctrl_manual, ctrl_auto, ctrl_run} <= pwdata[3:0];
                4'h3: band_reg <= pwdata[2:0];
                4'h4: pump_reg <= pwdata;
                4'h5: kcal_reg[7:0] <= pwdata;
                4'h6: kcal_reg[15:8] <= pwdata;
                4'h9: timeout_reg <= pwdata;
                default: ;
            endcase
        end

    // Read the registers back
    logic [7:0] kcal_low, kcal_high, gain_low, gain_high;

    assign kcal_low  = kcal_reg[7:0];
    assign kcal_high = kcal_reg[15:8];
    assign gain_low  = gain_bus[7:0];
    assign gain_high = {4'b0, gain_bus[11:8]};

    always_comb begin
        prdata = '0;
        if (psel && !pwrite)
            case (paddr)
                4'h0: prdata = {4'b0, ctrl_hold, ctrl_manual, ctrl_auto, ctrl_run};
                4'h1: prdata = {state_bus, cal_error_bus | no_ref, cal_done_bus, lost_flag, locked_bus & ~no_ref};
                4'h2: prdata = {5'b0, no_ref ? ERROR_NO_REF : error_bus};
                4'h3: prdata = {5'b0, band_bus};
                4'h4: prdata = 8'(code_bus);
                4'h5: prdata = kcal_low;
                4'h6: prdata = kcal_high;
                4'h7: prdata = gain_low;
                4'h8: prdata = gain_high;
                4'h9: prdata = timeout_reg;
                4'hF: prdata = ID_VALUE;
                default: prdata = '0;
            endcase
    end

    // Bring the controls into the reference domain
    ferry_sync #(.WIDTH(4)) ctrl_to_ref (.clk(ref_clk), .rst_n(rst_ref_n),
        .d({ctrl_hold, ctrl_manual, ctrl_auto, ctrl_run}), .q({hold_ref, manual_ref, auto_ref, run_ref}));

    // KCAL, BAND and PUMP are synchronised bit by bit. The driver writes them with
    // run clear, and calibration reads KCAL only after its gain windows.
    ferry_sync #(.WIDTH(27)) config_to_ref (.clk(ref_clk), .rst_n(rst_ref_n),
        .d({kcal_reg, pump_reg, band_reg}), .q({kcal_ref, pump_reg_ref, band_reg_ref}));

    // PUMP keeps eight bits on the bus, so a manual code above the pump's full
    // scale is used as full scale.
    assign code_manual = pump_reg_ref > 8'(CODE_MAX) ? CODE_FULL : pump_reg_ref[CODE_BITS-1:0];

    // Synchronise the calibration counts
    logic [13:0] div4_sync, div4_count;
    logic [11:0] div16_sync, div16_count;

    ferry_sync #(.WIDTH(14)) div4_to_ref (.clk(ref_clk), .rst_n(rst_ref_n), .d(div4_gray), .q(div4_sync));
    ferry_sync #(.WIDTH(12)) div16_to_ref (.clk(ref_clk), .rst_n(rst_ref_n), .d(div16_gray), .q(div16_sync));

    assign div4_count  = gray_to_binary(div4_sync);
    assign div16_count = 12'(gray_to_binary({2'b00, div16_sync}));

    // Pick the window's counter and its result
    logic        use_div16;
    logic [11:0] search_count;
    logic [13:0] window_now, window_count;

    // Subtract in the counter's own width, so a window across its wrap reads true
    assign use_div16    = state == SEARCH;
    assign search_count = div16_count - count_start[11:0];
    assign window_now   = use_div16 ? {2'b00, div16_count} : div4_count;
    assign window_count = use_div16 ? {2'b00, search_count} : div4_count - count_start;

    // Toggle a beat for the bus-side reference monitor
    always_ff @(posedge ref_clk or negedge rst_ref_n)
        if (!rst_ref_n) begin
            beat_count <= '0;
            beat       <= 1'b0;
        end else begin
            beat_count <= beat_count + 1'b1;
            if (beat_count == 3'd7)
                beat <= ~beat;
        end

    // Count the window phases
    logic [7:0] settle_len, count_len;
    logic       window_done;

    always_comb begin
        settle_len = 8'(SWITCH_CYCLES);
        count_len  = 8'(SEARCH_CYCLES);
        case (state)
            RANGE:               settle_len = 8'(TAP_CYCLES);
            GAIN_LOW, GAIN_HIGH: begin
                settle_len = 8'(TAP_CYCLES);
                count_len  = 8'(GAIN_CYCLES);
            end
            default: ;
        endcase
    end

    assign window_done = counting && timer == count_len - 1'b1;

    // Compare the window count with the nearer-band target
    logic [13:0] near_target;
    logic [13:0] distance_now, distance_best;
    logic        now_is_above;

    assign near_target   = 14'(NEAR_TARGET);
    assign now_is_above  = window_count >= near_target;
    assign distance_now  = now_is_above ? window_count - near_target : near_target - window_count;
    assign distance_best = count_best >= near_target ? count_best - near_target : near_target - count_best;

    // Step the sequencer
    always_ff @(posedge ref_clk or negedge rst_loop_n)
        if (!rst_loop_n) begin
            state       <= IDLE;
            timer       <= '0;
            counting    <= 1'b0;
            step        <= '0;
            band_q      <= '0;
            band_best   <= '0;
            code_q      <= '0;
            code_cal    <= '0;
            sel_q       <= TAP_MIDDLE;
            settle_q    <= 1'b1;
            cal_done_q  <= 1'b0;
            error_q     <= ERROR_NONE;
            count_start <= '0;
            count_low   <= '0;
            count_best  <= '0;
            delta_q     <= '0;
            numerator   <= '0;
            quotient    <= '0;
            remainder   <= '0;
            divide_bits <= '0;
            dividing    <= 1'b0;
            open_q      <= 1'b0;
        end else if (!run_ref) begin
            // Open the loop before any preset goes on
            timer      <= '0;
            counting   <= 1'b0;
            code_q     <= '0;
            open_q     <= 1'b1;
            cal_done_q <= 1'b0;
            dividing   <= 1'b0;
            if (!pfd_en_q) begin
                state    <= IDLE;
                sel_q    <= TAP_MIDDLE;
                settle_q <= 1'b1;
            end
        end else begin
            timer <= timer + 1'b1;

            case (state)
                IDLE: begin
                    state      <= START;
                    timer      <= '0;
                    error_q    <= ERROR_NONE;
                    cal_done_q <= 1'b0;
                end

                // Hold the middle tap while the bias settles
                START: begin
                    open_q   <= 1'b0;
                    code_q   <= '0;
                    sel_q    <= TAP_MIDDLE;
                    settle_q <= 1'b1;
                    if (timer == 8'(START_CYCLES - 1)) begin
                        timer    <= '0;
                        counting <= 1'b0;
                        settle_q <= 1'b0;
                        if (manual_ref) begin
                            band_q <= band_reg_ref;
                            state  <= RETURN;
                        end else begin
                            step   <= 2'd2;
                            band_q <= 3'b100;
                            state  <= SEARCH;
                        end
                    end
                end

                // Binary search on div16 against the target
                SEARCH: begin
                    if (!counting && timer == settle_len - 1'b1) begin
                        counting    <= 1'b1;
                        timer       <= '0;
                        count_start <= window_now;
                    end else if (window_done) begin
                        counting <= 1'b0;
                        timer    <= '0;
                        if (step == 2'd0) begin
                            state  <= NEAR;
                            step   <= 2'd0;
                            band_q <= window_count >= 14'(SEARCH_TARGET) ? band_q : band_q & ~3'b001;
                        end else begin
                            step   <= step - 1'b1;
                            band_q <= (window_count >= 14'(SEARCH_TARGET) ? band_q : band_q & ~(3'b001 << step))
                                      | (3'b001 << (step - 1'b1));
                        end
                    end
                end

                // Count the bracketing pair on div4 and keep the nearer band
                NEAR: begin
                    if (!counting && timer == settle_len - 1'b1) begin
                        counting    <= 1'b1;
                        timer       <= '0;
                        count_start <= window_now;
                    end else if (window_done) begin
                        counting <= 1'b0;
                        timer    <= '0;
                        if (step == 2'd0) begin
                            band_best  <= band_q;
                            count_best <= window_count;
                            if (now_is_above && band_q != 3'd7) begin
                                step   <= 2'd1;
                                band_q <= band_q + 1'b1;
                            end else if (!now_is_above && band_q != 3'd0) begin
                                step   <= 2'd1;
                                band_q <= band_q - 1'b1;
                            end else begin
                                state <= RANGE;
                            end
                        end else begin
                            if (distance_now < distance_best) begin
                                band_best  <= band_q;
                                count_best <= window_count;
                            end else begin
                                band_q <= band_best;
                            end
                            state <= RANGE;
                        end
                    end
                end

                // Check an outer band at its outer tap
                RANGE: begin
                    band_q <= band_best;
                    if (!((band_best == 3'd0 && count_best < near_target)
                          || (band_best == 3'd7 && count_best > near_target))) begin
                        state    <= GAIN_LOW;
                        timer    <= '0;
                        counting <= 1'b0;
                        sel_q    <= TAP_LOW;
                    end else begin
                        sel_q <= band_best == 3'd0 ? TAP_TOP : TAP_BOTTOM;
                        if (!counting && timer == settle_len - 1'b1) begin
                            counting    <= 1'b1;
                            timer       <= '0;
                            count_start <= window_now;
                        end else if (window_done) begin
                            counting <= 1'b0;
                            timer    <= '0;
                            if (band_best == 3'd0 && window_count < near_target) begin
                                error_q <= ERROR_REF_HIGH;
                                sel_q   <= TAP_MIDDLE;
                                state   <= FAIL;
                            end else if (band_best == 3'd7 && window_count > near_target) begin
                                error_q <= ERROR_REF_LOW;
                                sel_q   <= TAP_MIDDLE;
                                state   <= FAIL;
                            end else begin
                                sel_q <= TAP_LOW;
                                state <= GAIN_LOW;
                            end
                        end
                    end
                end

                // Count div4 at the 0.36 tap
                GAIN_LOW: begin
                    sel_q <= TAP_LOW;
                    if (!counting && timer == settle_len - 1'b1) begin
                        counting    <= 1'b1;
                        timer       <= '0;
                        count_start <= window_now;
                    end else if (window_done) begin
                        counting  <= 1'b0;
                        timer     <= '0;
                        count_low <= window_count;
                        sel_q     <= TAP_HIGH;
                        state     <= GAIN_HIGH;
                    end
                end

                // Count div4 at the 0.64 tap, then start the trim division
                GAIN_HIGH: begin
                    sel_q <= TAP_HIGH;
                    if (!counting && timer == settle_len - 1'b1) begin
                        counting    <= 1'b1;
                        timer       <= '0;
                        count_start <= window_now;
                    end else if (window_done) begin
                        counting <= 1'b0;
                        timer    <= '0;
                        sel_q    <= TAP_MIDDLE;
                        if (window_count <= count_low || window_count - count_low < 14'(DELTA_FLOOR)
                            || window_count - count_low > 14'hFFF) begin
                            delta_q <= window_count > count_low ? 12'(window_count - count_low) : '0;
                            error_q <= ERROR_GAIN;
                            state   <= FAIL;
                        end else begin
                            delta_q     <= 12'(window_count - count_low);
                            numerator   <= 17'(kcal_ref) + 17'((window_count - count_low) >> 1);
                            quotient    <= '0;
                            remainder   <= '0;
                            divide_bits <= 5'd17;
                            dividing    <= 1'b1;
                            state       <= RETURN;
                        end
                    end
                end

                // Return to the middle tap while the code is divided out
                RETURN: begin
                    sel_q <= TAP_MIDDLE;
                    if (dividing) begin
                        if (divide_bits == 5'd0) begin
                            dividing <= 1'b0;
                            if (quotient > 17'(CODE_LIMIT) || quotient == '0) begin
                                error_q <= ERROR_GAIN;
                                state   <= FAIL;
                            end else begin
                                code_cal <= quotient > 17'(CODE_MAX) ? CODE_FULL : quotient[CODE_BITS-1:0];
                            end
                        end else begin
                            numerator <= numerator << 1;
                            divide_bits <= divide_bits - 1'b1;
                            if (trial >= {2'b00, delta_q}) begin
                                remainder <= 13'(trial - {2'b00, delta_q});
                                quotient  <= {quotient[15:0], 1'b1};
                            end else begin
                                remainder <= trial[12:0];
                                quotient  <= {quotient[15:0], 1'b0};
                            end
                        end
                    end else if (timer >= 8'(RETURN_CYCLES - 1) && !hold_ref) begin
                        sel_q      <= '0;
                        code_q     <= manual_ref ? code_manual : code_cal;
                        cal_done_q <= 1'b1;
                        state      <= TRACK;
                    end
                end

                // Loop closed: watch the lock detector
                TRACK: begin
                    if (lock_fault && auto_ref) begin
                        code_q <= '0;
                        open_q <= 1'b1;
                        timer  <= '0;
                        if (!pfd_en_q) begin
                            sel_q    <= TAP_MIDDLE;
                            settle_q <= 1'b1;
                            state    <= START;
                        end
                    end
                end

                // Calibration failed: hold the middle tap until run is cleared
                FAIL: begin
                    code_q <= '0;
                    sel_q  <= TAP_MIDDLE;
                end

                default: state <= IDLE;
            endcase
        end

    assign trial  = {remainder, numerator[16]};
    assign en     = run_ref;
    assign settle = settle_q;
    assign band   = band_q;
    assign code   = code_q;
    assign sel    = sel_q;
    assign locked = locked_q;

    // The fb count and pe are read half a reference cycle from the edges that
    // the PFD aligns, and the PFD is released on the same falling edge.

    assign pfd_en = pfd_en_q;

    assign fb_value = 8'(gray_to_binary({6'b0, fb_sync}));

    assign fb_step = fb_value - fb_previous;

    assign difference_next = difference + fb_step - 8'd1;

    // A slip of two cycles drops the loop at once. A phase window miss during
    // acquisition is expected, and once locked pe must last for about 4/wz of the
    // filter, so the loop can recover from a step that it is able to follow.
    assign slip       = $signed(difference_next) >= 2 || $signed(difference_next) <= -2;
    assign pe_timeout = locked_q && pe_sample && pe_count == 8'(PE_CYCLES - 1);
    assign lose_lock  = pfd_en_q && started && locked_q && (slip || pe_timeout);

    always_ff @(negedge ref_clk or negedge rst_loop_n)
        if (!rst_loop_n) begin
            fb_meta     <= '0;
            fb_sync     <= '0;
            fb_previous <= '0;
            pe_sample   <= 1'b0;
            pfd_en_q    <= 1'b0;
            released    <= 1'b0;
            started     <= 1'b0;
            difference  <= '0;
            clean_count <= '0;
            pe_count    <= '0;
            locked_q    <= 1'b0;
            lock_fault  <= 1'b0;
        end else begin
            fb_meta   <= fb_gray;
            fb_sync   <= fb_meta;
            pe_sample <= pe;
            pfd_en_q  <= state == TRACK && sel_q == '0 && !open_q;
            released  <= pfd_en_q;

            if (!pfd_en_q) begin
                started     <= 1'b0;
                difference  <= '0;
                clean_count <= '0;
                pe_count    <= '0;
                locked_q    <= 1'b0;
                lock_fault  <= 1'b0;
            end else if (released && !started) begin
                // fb_sync now holds the count read at the release edge
                started     <= 1'b1;
                fb_previous <= fb_value;
            end else if (started) begin
                fb_previous <= fb_value;
                difference  <= difference_next;

                if (pe_sample)
                    pe_count <= pe_count == 8'(PE_CYCLES) ? pe_count : pe_count + 1'b1;
                else
                    pe_count <= '0;

                if (difference_next == '0 && !pe_sample && !lock_fault)
                    clean_count <= clean_count == 8'(LOCK_CYCLES) ? clean_count : clean_count + 1'b1;
                else
                    clean_count <= '0;

                if (slip || pe_timeout) begin
                    lock_fault <= 1'b1;
                    locked_q   <= 1'b0;
                end else if (!lock_fault && difference_next == '0 && !pe_sample
                             && clean_count == 8'(LOCK_CYCLES - 1)) begin
                    locked_q <= 1'b1;
                end
            end
        end

    // Toggle lost on a loss of lock, outside the loop reset so that opening the
    // loop never toggles it
    always_ff @(negedge ref_clk or negedge rst_ref_n)
        if (!rst_ref_n)
            lost_toggle <= 1'b0;
        else if (lose_lock)
            lost_toggle <= ~lost_toggle;

    // Clear pe for the low half of every reference cycle
    logic clear_fall, clear_rise;

    always_ff @(negedge ref_clk or negedge rst_ref_n)
        if (!rst_ref_n)
            clear_fall <= 1'b0;
        else
            clear_fall <= ~clear_rise;

    always_ff @(posedge ref_clk or negedge rst_ref_n)
        if (!rst_ref_n)
            clear_rise <= 1'b0;
        else
            clear_rise <= clear_fall;

    assign pe_clr = clear_fall ^ clear_rise;
endmodule
