// =============================================================================
// rastia_ctrl_tb.sv  Self-checking burst and range testbench of rastia_ctrl
// =============================================================================
`timescale 1ns / 1ps

module rastia_ctrl_tb;

    localparam real PERIOD_NS     = 50.0;     // 20 MHz
    localparam int  MAX_FAILURES  = 20;       // failures printed in full
    localparam int  CYCLE_LIMIT   = 20000000;
    localparam int  MAX_DECISIONS = 8;        // conversions of a burst before it is ended

    // ---------------------------------------------------------------- ranges
    // Index 0, 1, 2 is 50 kOhm, 5 kOhm, 500 kOhm, as the codes 2'b00, 2'b01, 2'b1x.
    localparam int         RANGES     = 3;
    localparam logic [1:0] RANGE_50K  = 2'b00;
    localparam logic [1:0] RANGE_5K   = 2'b01;
    localparam logic [1:0] RANGE_500K = 2'b10;

    int default_wake    [RANGES] = '{60, 60, 160};
    int default_rerange [RANGES] = '{60, 60, 160};

    // ---------------------------------------------------------------- phases
    // Count settings by range index. The last phase draws every count of
    // each burst from mixed_settings.
    localparam int PHASES = 6;
    localparam int MIXED  = PHASES - 1;

    int wake_50k_of_phase     [PHASES] = '{0, 1, 2, 3,   255, 0};
    int wake_5k_of_phase      [PHASES] = '{0, 1, 2, 5,   100, 0};
    int wake_500k_of_phase    [PHASES] = '{0, 1, 2, 7,   200, 0};
    int rerange_50k_of_phase  [PHASES] = '{0, 1, 2, 4,   255, 0};
    int rerange_5k_of_phase   [PHASES] = '{0, 1, 2, 6,   30,  0};
    int rerange_500k_of_phase [PHASES] = '{0, 1, 2, 9,   180, 0};
    int bursts_of_phase       [PHASES] = '{600, 1500, 1500, 1500, 300, 1500};
    int resets_of_phase       [PHASES] = '{16, 30, 30, 30, 10, 30};

    localparam int SETTINGS = 8;
    int mixed_settings [SETTINGS] = '{0, 1, 2, 3, 17, 60, 160, 255};

    // ---------------------------------------------------------------- device
    logic        clk = 1'b0;
    logic        rst_n;
    logic        req;
    logic [1:0]  range_sel;
    logic        done;
    logic        auto;
    logic        rerange;
    logic [1:0]  next_range;
    logic [11:0] code;
    logic [10:0] over_threshold;
    logic [10:0] under_threshold;
    logic [7:0]  wake_cycles    [RANGES];
    logic [7:0]  rerange_cycles [RANGES];
    logic        en;
    logic [1:0]  range_q;
    logic        ready;
    logic [1:0]  steps;

    rastia_ctrl dut (
        .clk                 (clk),
        .rst_n               (rst_n),
        .req                 (req),
        .range_sel           (range_sel),
        .done                (done),
        .auto                (auto),
        .rerange             (rerange),
        .next_range          (next_range),
        .code                (code),
        .over_threshold      (over_threshold),
        .under_threshold     (under_threshold),
        .wake_cycles_50k     (wake_cycles[0]),
        .wake_cycles_5k      (wake_cycles[1]),
        .wake_cycles_500k    (wake_cycles[2]),
        .rerange_cycles_50k  (rerange_cycles[0]),
        .rerange_cycles_5k   (rerange_cycles[1]),
        .rerange_cycles_500k (rerange_cycles[2]),
        .en                  (en),
        .range_q             (range_q),
        .ready               (ready),
        .steps               (steps)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // ---------------------------------------------------------------- case groups
    localparam int BURST_MANUAL       = 0;
    localparam int BURST_AUTO         = 1;
    localparam int REQUEST_RANGE_11   = 2;
    localparam int BUSY_REQUEST       = 3;
    localparam int PULSE_1            = 4;
    localparam int PULSE_2            = 5;
    localparam int PULSE_3            = 6;
    localparam int DONE_HELD          = 7;
    localparam int DONE_STALE_SETUP   = 8;
    localparam int ABORT_SETUP        = 9;
    localparam int ABORT_WAKE         = 10;
    localparam int ABORT_RERANGE      = 11;
    localparam int MANUAL_TO_50K      = 12;
    localparam int MANUAL_TO_5K       = 13;
    localparam int MANUAL_TO_500K     = 14;
    localparam int MANUAL_CODE_11     = 15;
    localparam int MANUAL_SAME        = 16;
    localparam int MANUAL_END         = 17;
    localparam int STEP_LOWER         = 18;
    localparam int STEP_HIGHER        = 19;
    localparam int STEP_SECOND        = 20;
    localparam int AUTO_IN_RANGE      = 21;
    localparam int AUTO_END_5K        = 22;
    localparam int AUTO_END_500K      = 23;
    localparam int AUTO_REVERSAL      = 24;
    localparam int AUTO_BUDGET        = 25;
    localparam int AUTO_CROSSED       = 26;
    localparam int OVER_BELOW         = 27;
    localparam int OVER_AT            = 28;
    localparam int OVER_ABOVE         = 29;
    localparam int UNDER_BELOW        = 30;
    localparam int UNDER_AT           = 31;
    localparam int UNDER_ABOVE        = 32;
    localparam int WAKE_DONE_FIRST    = 33;  // 50k zero, 50k set, 5k zero, 5k set, ...
    localparam int RERANGE_DONE_FIRST = 39;
    localparam int RESET_SETUP        = 45;
    localparam int RESET_WAKE         = 46;
    localparam int RESET_RERANGE      = 47;
    localparam int RESET_READY        = 48;
    localparam int CASES              = 49;

    int tally [CASES];

    function automatic string group_of(input int index);
        if (index <= BUSY_REQUEST)     return "requests";
        if (index <= DONE_STALE_SETUP) return "done";
        if (index <= ABORT_RERANGE)    return "aborts";
        if (index <= MANUAL_END)       return "manual";
        if (index <= AUTO_CROSSED)     return "auto";
        if (index <= UNDER_ABOVE)      return "thresholds";
        if (index < RESET_SETUP)       return "counts";
        return "resets";
    endfunction

    function automatic string case_name(input int index);
        string ranges [RANGES] = '{"50k", "5k", "500k"};
        string count, setting;
        int    offset;
        if (index >= WAKE_DONE_FIRST && index < RESET_SETUP) begin
            count   = "wake-up";
            offset  = index - WAKE_DONE_FIRST;
            if (index >= RERANGE_DONE_FIRST) begin
                count  = "re-range";
                offset = index - RERANGE_DONE_FIRST;
            end
            setting = "set";
            if (offset % 2 == 0)
                setting = "zero (default)";
            return $sformatf("%s count at %s, %s", count, ranges[offset / 2], setting);
        end
        case (index)
            BURST_MANUAL:     return "bursts ended in manual mode";
            BURST_AUTO:       return "bursts ended in auto mode";
            REQUEST_RANGE_11: return "requests of range code 2'b11";
            BUSY_REQUEST:     return "requests while busy";
            PULSE_1:          return "done of one cycle at READY";
            PULSE_2:          return "done of two cycles at READY";
            PULSE_3:          return "done of three cycles at READY";
            DONE_HELD:        return "cycles of a held done, busy";
            DONE_STALE_SETUP: return "done still high after a request";
            ABORT_SETUP:      return "done before EN";
            ABORT_WAKE:       return "done during a wake-up count";
            ABORT_RERANGE:    return "done during a re-range count";
            MANUAL_TO_50K:    return "re-ranges to 50k";
            MANUAL_TO_5K:     return "re-ranges to 5k";
            MANUAL_TO_500K:   return "re-ranges to 500k";
            MANUAL_CODE_11:   return "re-ranges by code 2'b11";
            MANUAL_SAME:      return "re-ranges to the same range";
            MANUAL_END:       return "ends without re-range";
            STEP_LOWER:       return "steps toward lower gain";
            STEP_HIGHER:      return "steps toward higher gain";
            STEP_SECOND:      return "second steps";
            AUTO_IN_RANGE:    return "ends in range";
            AUTO_END_5K:      return "ends over-range at 5k";
            AUTO_END_500K:    return "ends under-range at 500k";
            AUTO_REVERSAL:    return "ends on a reversal";
            AUTO_BUDGET:      return "ends on the step budget";
            AUTO_CROSSED:     return "over and under together";
            OVER_BELOW:       return "distance one below over";
            OVER_AT:          return "distance at over";
            OVER_ABOVE:       return "distance one above over";
            UNDER_BELOW:      return "distance one below under";
            UNDER_AT:         return "distance at under";
            UNDER_ABOVE:      return "distance one above under";
            RESET_SETUP:      return "reset before EN";
            RESET_WAKE:       return "reset during a wake-up count";
            RESET_RERANGE:    return "reset during a re-range count";
            RESET_READY:      return "reset with READY high";
            default:          return "unnamed";
        endcase
    endfunction

    // ---------------------------------------------------------------- tallies
    int seed;
    int failures = 0;
    int cycles   = 0;
    int phase    = 0;
    int phase_bursts [PHASES];
    int phase_aborts [PHASES];
    int phase_steps  [PHASES];
    int phase_resets [PHASES];

    task automatic fail(input string message);
        failures++;
        if (failures <= MAX_FAILURES)
            $display("FAIL at %0d ns, phase %0d: %s", $time, phase, message);
    endtask

    function automatic int draw(input int choices);
        return $unsigned($random(seed)) % choices;
    endfunction

    function automatic int index_of(input logic [1:0] range);
        return range[1] ? 2 : range[0];
    endfunction

    function automatic logic [1:0] canonical(input logic [1:0] range);
        return range[1] ? RANGE_500K : range;
    endfunction

    function automatic int wake_time(input logic [1:0] range);
        int index;
        index = index_of(range);
        return (wake_cycles[index] == 0) ? default_wake[index] : wake_cycles[index];
    endfunction

    function automatic int rerange_time(input logic [1:0] range);
        int index;
        index = index_of(range);
        return (rerange_cycles[index] == 0) ? default_rerange[index] : rerange_cycles[index];
    endfunction

    function automatic int distance_of(input logic [11:0] sample);
        return (sample >= 2048) ? sample - 2048 : 2048 - sample;
    endfunction

    // ---------------------------------------------------------------- reference model
    // Sampled on the same edge as the device, from inputs that only move on the
    // falling edge. Gain falls from index 2 (500k) over 0 (50k) to 1 (5k).
    typedef enum {M_IDLE, M_ARMED, M_COUNTING, M_READY} model_t;

    model_t     model_state;
    logic       model_valid = 1'b0;
    logic       model_en, model_ready;
    logic [1:0] model_range;
    int         model_steps;
    logic       model_lower;
    logic       model_rerange_count;
    logic       model_stepped = 1'b0;
    logic       model_done_before;
    int         model_elapsed, model_target;
    int         done_run;
    logic       done_run_acted;
    logic       reset_seen;
    logic       reset_edge = 1'b0;

    function automatic logic [1:0] lower_gain(input logic [1:0] range);
        return (range == RANGE_500K) ? RANGE_50K : RANGE_5K;
    endfunction

    function automatic logic [1:0] higher_gain(input logic [1:0] range);
        return (range == RANGE_5K) ? RANGE_50K : RANGE_500K;
    endfunction

    task automatic model_end_burst();
        model_en    = 1'b0;
        model_ready = 1'b0;
        model_state = M_IDLE;
        phase_bursts[phase]++;
        tally[auto ? BURST_AUTO : BURST_MANUAL]++;
    endtask

    task automatic model_step(input logic [1:0] target);
        model_stepped       = 1'b1;
        model_range         = target;
        model_ready         = 1'b0;
        model_elapsed       = 0;
        model_target        = rerange_time(target);
        model_rerange_count = 1'b1;
        model_state         = M_COUNTING;
        phase_steps[phase]++;
    endtask

    task automatic model_decide();
        int   distance;
        logic over, under, lower;

        if (auto) begin
            distance = distance_of(code);
            over     = distance > over_threshold;
            under    = distance < under_threshold;
            if (distance == over_threshold - 1)  tally[OVER_BELOW]++;
            if (distance == over_threshold)      tally[OVER_AT]++;
            if (distance == over_threshold + 1)  tally[OVER_ABOVE]++;
            if (distance == under_threshold - 1) tally[UNDER_BELOW]++;
            if (distance == under_threshold)     tally[UNDER_AT]++;
            if (distance == under_threshold + 1) tally[UNDER_ABOVE]++;

            if (!over && !under) begin
                tally[AUTO_IN_RANGE]++;
                model_end_burst();
                return;
            end

            // over-range wins over crossed thresholds
            if (over && under)
                tally[AUTO_CROSSED]++;
            lower = over;

            if (lower && model_range == RANGE_5K) begin
                tally[AUTO_END_5K]++;
                model_end_burst();
            end else if (!lower && model_range == RANGE_500K) begin
                tally[AUTO_END_500K]++;
                model_end_burst();
            end else if (model_steps != 0 && model_lower != lower) begin
                tally[AUTO_REVERSAL]++;
                model_end_burst();
            end else if (model_steps == 2) begin
                tally[AUTO_BUDGET]++;
                model_end_burst();
            end else begin
                tally[lower ? STEP_LOWER : STEP_HIGHER]++;
                if (model_steps == 1)
                    tally[STEP_SECOND]++;
                model_steps++;
                model_lower = lower;
                model_step(lower ? lower_gain(model_range) : higher_gain(model_range));
            end
        end else if (rerange) begin
            tally[MANUAL_TO_50K + index_of(next_range)]++;
            if (next_range == 2'b11)
                tally[MANUAL_CODE_11]++;
            if (canonical(next_range) == model_range)
                tally[MANUAL_SAME]++;
            model_step(canonical(next_range));
        end else begin
            tally[MANUAL_END]++;
            model_end_burst();
        end
    endtask

    always @(posedge clk) begin
        logic done_rise;
        reset_edge    = rst_n === 1'b0;
        model_stepped = 1'b0;
        done_rise     = done === 1'b1 && model_done_before !== 1'b1;

        if (rst_n === 1'b0) begin
            if (model_valid && model_state != M_IDLE && !reset_seen) begin
                phase_resets[phase]++;
                case (model_state)
                    M_ARMED:    tally[RESET_SETUP]++;
                    M_COUNTING: tally[model_rerange_count ? RESET_RERANGE : RESET_WAKE]++;
                    default:    tally[RESET_READY]++;
                endcase
            end
            reset_seen        = 1'b1;
            model_state       = M_IDLE;
            model_en          = 1'b0;
            model_ready       = 1'b0;
            model_range       = RANGE_50K;
            model_steps       = 0;
            model_lower       = 1'b0;
            model_done_before = 1'b0;
            done_run          = 0;
            model_valid       = 1'b1;
        end else if (model_valid) begin
            reset_seen = 1'b0;

            // lengths of the done pulses that acted at READY
            if (done === 1'b1) begin
                if (done_rise)
                    done_run_acted = model_state == M_READY;
                done_run++;
                if (!done_rise && model_state != M_IDLE)
                    tally[model_state == M_ARMED ? DONE_STALE_SETUP : DONE_HELD]++;
            end else begin
                if (done_run > 0 && done_run <= 3 && done_run_acted)
                    tally[PULSE_1 + done_run - 1]++;
                done_run = 0;
            end

            if (req && model_state != M_IDLE)
                tally[BUSY_REQUEST]++;

            case (model_state)
                M_IDLE: if (req) begin
                    model_range = canonical(range_sel);
                    model_steps = 0;
                    model_state = M_ARMED;
                    if (range_sel == 2'b11)
                        tally[REQUEST_RANGE_11]++;
                end

                M_ARMED: if (done_rise) begin
                    model_state = M_IDLE;
                    tally[ABORT_SETUP]++;
                    phase_aborts[phase]++;
                end else begin
                    model_en            = 1'b1;
                    model_elapsed       = 0;
                    model_target        = wake_time(model_range);
                    model_rerange_count = 1'b0;
                    model_state         = M_COUNTING;
                end

                M_COUNTING: if (done_rise) begin
                    model_en    = 1'b0;
                    model_state = M_IDLE;
                    tally[model_rerange_count ? ABORT_RERANGE : ABORT_WAKE]++;
                    phase_aborts[phase]++;
                end else begin
                    model_elapsed++;
                    if (model_elapsed == model_target) begin
                        int index;
                        index = index_of(model_range);
                        if (model_rerange_count)
                            tally[RERANGE_DONE_FIRST + 2 * index + (rerange_cycles[index] != 0)]++;
                        else
                            tally[WAKE_DONE_FIRST + 2 * index + (wake_cycles[index] != 0)]++;
                        model_ready = 1'b1;
                        model_state = M_READY;
                    end
                end

                M_READY: if (done_rise)
                    model_decide();
            endcase

            model_done_before = done;
        end
    end

    // ---------------------------------------------------------------- checks
    // The front end is modelled at the end of its budget: it settles exactly
    // the wake-up count after EN rises, or the entered range's re-range count
    // after RANGE moves with EN high.
    logic       en_before, ready_before;
    logic [1:0] range_before;
    int         settle_from, settle_cycles;

    task automatic check_cycle();
        cycles++;
        if (en !== model_en)
            fail($sformatf("EN is %b, expected %b", en, model_en));
        if (ready !== model_ready)
            fail($sformatf("READY is %b, expected %b", ready, model_ready));
        if (range_q !== model_range)
            fail($sformatf("range_q is %b, expected %b", range_q, model_range));
        if (steps !== 2'(model_steps))
            fail($sformatf("steps is %b, expected %0d", steps, model_steps));
        if (range_q === 2'b11)
            fail("range_q is 2'b11, not the canonical 2'b10");
        if (ready === 1'b1 && en !== 1'b1)
            fail("READY is high while EN is low");

        if (en === 1'b1 && en_before !== 1'b1) begin
            settle_from   = cycles;
            settle_cycles = wake_time(range_q);
        end else if (en === 1'b1 && range_q !== range_before) begin
            settle_from   = cycles;
            settle_cycles = rerange_time(range_q);
        end
        if (ready === 1'b1 && ready_before !== 1'b1 && cycles - settle_from < settle_cycles)
            fail($sformatf("READY rose %0d cycles after the front end was switched, before it settled at %0d",
                           cycles - settle_from, settle_cycles));

        if (range_q !== range_before && !reset_edge && (en_before !== 1'b0 || en !== 1'b0)
                && !(model_stepped && en_before === 1'b1 && en === 1'b1))
            fail($sformatf("RANGE moved from %b to %b with EN high outside a re-range step",
                           range_before, range_q));

        en_before    = en;
        ready_before = ready;
        range_before = range_q;
    endtask

    // ---------------------------------------------------------------- ADC and firmware model
    // Requests at random gaps with a random range and mode, waits for READY,
    // converts for a random time and raises done for one to three cycles.
    // The firmware's choices (code, rerange, next_range, auto) are valid only
    // in the cycle that done rises and are random in every other cycle. Some
    // counts are cut by a done, some requests come while busy, and some
    // bursts are cut by a reset. The stimulus follows the reference model,
    // so it is the same whatever the device does.
    typedef enum {A_GAP, A_WAIT, A_CONVERT, A_RESET} adc_t;

    adc_t adc_state;
    int   gap_left, req_cycles, burst_cycles, waited, convert_left, reset_left, done_left;
    int   abort_at, reset_at, busy_chance, decisions;
    int   phase_left_bursts, phase_left_resets, burst_in_phase;
    logic reset_owed, auto_mode, alternate;

    task automatic set_counts(input int index);
        if (index == MIXED) begin
            for (int range = 0; range < RANGES; range++) begin
                wake_cycles[range]    = mixed_settings[draw(SETTINGS)];
                rerange_cycles[range] = mixed_settings[draw(SETTINGS)];
            end
        end else begin
            wake_cycles[0]    = wake_50k_of_phase[index];
            wake_cycles[1]    = wake_5k_of_phase[index];
            wake_cycles[2]    = wake_500k_of_phase[index];
            rerange_cycles[0] = rerange_50k_of_phase[index];
            rerange_cycles[1] = rerange_5k_of_phase[index];
            rerange_cycles[2] = rerange_500k_of_phase[index];
        end
    endtask

    function automatic int longest_count();
        int longest = 0;
        for (int range = 0; range < RANGES; range++) begin
            if (wake_time(2'(range)) > longest)    longest = wake_time(2'(range));
            if (rerange_time(2'(range)) > longest) longest = rerange_time(2'(range));
        end
        return longest;
    endfunction

    task automatic start_phase(input int index);
        phase             = index;
        phase_left_bursts = bursts_of_phase[index];
        phase_left_resets = resets_of_phase[index];
        burst_in_phase    = 0;
        reset_owed        = 1'b0;
        set_counts(index);
        if (index == MIXED)
            $display("phase %0d: counts drawn for each burst, %0d bursts", index, bursts_of_phase[index]);
        else
            $display("phase %0d: wake-up counts %0d %0d %0d, re-range counts %0d %0d %0d, %0d bursts",
                     index, wake_cycles[0], wake_cycles[1], wake_cycles[2], rerange_cycles[0],
                     rerange_cycles[1], rerange_cycles[2], bursts_of_phase[index]);
    endtask

    // Mostly under < over, now and then crossed, and the extreme settings.
    task automatic set_thresholds();
        case (draw(10))
            0:       begin over_threshold = 11'd2047; under_threshold = 11'(draw(2048)); end
            1:       begin over_threshold = 11'(draw(2048)); under_threshold = 11'd0; end
            2:       begin over_threshold = 11'(draw(2048)); under_threshold = 11'(draw(2048)); end
            default: begin
                over_threshold  = 11'(draw(2048));
                under_threshold = 11'(draw(over_threshold + 1));
            end
        endcase
    endtask

    // A code at a set distance from mid-scale, on a random side.
    function automatic logic [11:0] code_at(input int distance);
        if (distance < 0)
            distance = 0;
        if (distance >= 2048)
            return 12'd0;
        return draw(2) ? 12'(2048 + distance) : 12'(2048 - distance);
    endfunction

    function automatic logic [11:0] pick_code();
        case (draw(8))
            0, 1: return 12'(draw(4096));
            2:    return code_at(over_threshold + draw(3) - 1);
            3:    return code_at(under_threshold + draw(3) - 1);
            4:    begin
                case (draw(5))
                    0: return 12'd0;
                    1: return 12'd4095;
                    2: return 12'd2048;
                    3: return 12'd1;
                    default: return 12'd4094;
                endcase
            end
            5:    return code_at(over_threshold + 1 + draw(2048 - over_threshold));
            default: return code_at(draw(under_threshold + 1) - 1);
        endcase
    endfunction

    task automatic noise_inputs();
        code       = 12'(draw(4096));
        rerange    = draw(2);
        next_range = draw(4);
        auto       = draw(2);
    endtask

    // done rises only from low, so a pulse waits while one is still high
    logic done_last;

    function automatic logic can_pulse();
        return done_last === 1'b0;
    endfunction

    task automatic pulse_done();
        done      = 1'b1;
        done_left = draw(3);
    endtask

    task automatic start_wait();
        waited   = 0;
        abort_at = (draw(6) == 0) ? ((draw(4) == 0) ? 1 : 1 + draw(longest_count() + 2)) : 0;
    endtask

    task automatic start_burst();
        if (phase == MIXED)
            set_counts(MIXED);
        set_thresholds();
        req          = 1'b1;
        range_sel    = draw(4);
        auto_mode    = draw(2);
        alternate    = draw(4) == 0;
        req_cycles   = (draw(4) == 0) ? 2 + draw(3) : 1;
        burst_cycles = 0;
        decisions    = 0;
        busy_chance  = (draw(3) == 0) ? 8 : 0;
        burst_in_phase++;
        start_wait();

        // The phase's resets are spread evenly over its bursts. One that the
        // burst's early end forestalls is owed to the next burst.
        if (phase_left_resets > 0 &&
            burst_in_phase % (bursts_of_phase[phase] / (resets_of_phase[phase] + 1)) == 0)
            reset_owed = 1'b1;
        reset_at = 0;
        if (reset_owed)
            reset_at = (draw(8) == 0) ? 1 : 1 + draw(wake_time(canonical(range_sel)) + 2 * longest_count() + 40);
        adc_state = A_WAIT;
    endtask

    task automatic end_burst();
        phase_left_bursts--;
        gap_left  = draw(6);
        adc_state = A_GAP;
        if (gap_left == 0 && phase_left_bursts > 0)
            start_burst();
    endtask

    task automatic adc_step();
        logic pulse_now;
        done_last = done;
        pulse_now = done_left > 0;
        if (pulse_now)
            done_left--;
        done = pulse_now;
        req  = 1'b0;
        noise_inputs();
        burst_cycles++;
        waited++;

        // a reset anywhere in the burst, with the other inputs still moving
        if ((adc_state == A_WAIT || adc_state == A_CONVERT) && reset_at != 0 && burst_cycles == reset_at) begin
            rst_n      = 1'b0;
            req        = draw(2);
            done       = draw(2);
            done_left  = 0;
            range_sel  = draw(4);
            reset_left = 1 + draw(4);
            adc_state  = A_RESET;
            reset_owed = 1'b0;
            phase_left_resets--;
            return;
        end

        case (adc_state)
            // a stray done now and then, which the idle controller ignores
            A_GAP: begin
                if (draw(16) == 0 && can_pulse())
                    pulse_done();
                if (phase_left_bursts == 0) begin
                    if (phase + 1 == PHASES)
                        return;
                    start_phase(phase + 1);
                end else if (gap_left == 0) begin
                    start_burst();
                end else begin
                    gap_left--;
                end
            end

            A_WAIT: begin
                if (model_state == M_READY) begin
                    convert_left = 1 + draw(24);
                    adc_state    = A_CONVERT;
                end else if (model_state == M_IDLE && burst_cycles >= req_cycles) begin
                    end_burst();
                end else begin
                    req = burst_cycles < req_cycles || (busy_chance != 0 && draw(busy_chance) == 0);
                    if (abort_at != 0 && waited >= abort_at && can_pulse()) begin
                        pulse_done();
                        abort_at = 0;
                    end
                end
            end

            // The firmware's choice goes out with the rising edge of done. One
            // burst in four alternates between auto and manual decisions.
            A_CONVERT: begin
                req = busy_chance != 0 && draw(busy_chance) == 0;
                if (convert_left > 0)
                    convert_left--;
                if (convert_left == 0 && can_pulse()) begin
                    decisions++;
                    if (alternate || draw(4) == 0)
                        auto_mode = !auto_mode;
                    auto = auto_mode;
                    code = pick_code();
                    if (alternate && model_steps != 0 && draw(2) == 0)
                        code = model_lower ? code_at(over_threshold + 1 + draw(2048 - over_threshold))
                                           : code_at(draw(under_threshold + 1) - 1);
                    if (decisions >= MAX_DECISIONS) begin
                        auto    = 1'b0;
                        rerange = 1'b0;
                    end else begin
                        rerange = draw(5) < 2;
                    end

                    // Undoing an auto step by hand now and then lets a third
                    // step in the same direction meet the step budget.
                    if (model_steps != 0 && draw(2) == 0)
                        next_range = model_lower ? higher_gain(model_range) : lower_gain(model_range);
                    pulse_done();
                    start_wait();
                    adc_state = A_WAIT;
                end
            end

            A_RESET: begin
                reset_left--;
                if (reset_left == 0) begin
                    rst_n     = 1'b1;
                    done      = 1'b0;
                    gap_left  = draw(4);
                    adc_state = A_GAP;
                    phase_left_bursts--;
                end else begin
                    rst_n     = 1'b0;
                    req       = draw(2);
                    done      = draw(2);
                    range_sel = draw(4);
                end
            end
        endcase
    endtask

    // ---------------------------------------------------------------- sequence
    initial begin
        if (!$value$plusargs("seed=%d", seed))
            seed = 7;

        rst_n           = 1'b0;
        req             = 1'b0;
        range_sel       = 2'b00;
        done            = 1'b0;
        done_left       = 0;
        auto            = 1'b0;
        rerange         = 1'b0;
        next_range      = 2'b00;
        code            = 12'd2048;
        over_threshold  = 11'd0;
        under_threshold = 11'd0;
        set_counts(0);
        repeat (3) @(negedge clk);
        rst_n        = 1'b1;
        en_before    = en;
        ready_before = ready;
        range_before = range_q;
        settle_from  = 0;
        settle_cycles = 0;

        start_phase(0);
        gap_left  = 2;
        adc_state = A_GAP;

        while (!(phase + 1 == PHASES && phase_left_bursts == 0 && adc_state == A_GAP)) begin
            @(negedge clk);
            check_cycle();
            adc_step();
            if (cycles >= CYCLE_LIMIT) begin
                fail("cycle limit reached");
                break;
            end
        end

        // drain the last burst
        repeat (4) begin
            @(negedge clk);
            check_cycle();
            done = 1'b0;
        end

        // every phase and every case must have been met at least once
        for (int index = 0; index < PHASES; index++) begin
            $display("phase %0d: %0d bursts, %0d steps, %0d aborts, %0d resets", index,
                     phase_bursts[index], phase_steps[index], phase_aborts[index], phase_resets[index]);
            if (phase_bursts[index] == 0) fail($sformatf("phase %0d completed no burst", index));
            if (phase_steps[index] == 0)  fail($sformatf("phase %0d made no re-range step", index));
            if (phase_aborts[index] == 0) fail($sformatf("phase %0d cut no count", index));
            if (phase_resets[index] == 0) fail($sformatf("phase %0d reset no burst", index));
        end

        for (int index = 0; index < CASES; index++) begin
            if (index == 0 || group_of(index) != group_of(index - 1))
                $display("%s:", group_of(index));
            $display("    %-40s %7d", case_name(index), tally[index]);
            if (tally[index] == 0)
                fail($sformatf("case '%s' of group %s was never met", case_name(index), group_of(index)));
        end

        $display("cycles = %0d", cycles);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
