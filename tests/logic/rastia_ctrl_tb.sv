// =============================================================================
// rastia_ctrl_tb.sv  Self-checking burst testbench of rastia_ctrl
// =============================================================================
`timescale 1ns / 1ps

module rastia_ctrl_tb;

    localparam real PERIOD_NS     = 50.0;     // 20 MHz
    localparam int  DEFAULT_WAKE  = 60;       // 3 us, the wakeup row's limit
    localparam int  MAX_FAILURES  = 20;       // failures printed in full
    localparam int  CYCLE_LIMIT   = 2000000;

    // wake settings of the phases; the last phase draws one of them each burst
    localparam int  PHASES        = 6;
    localparam int  MIXED         = PHASES - 1;
    int wake_of_phase   [PHASES]  = '{0, 1, 2, 60, 255, 0};
    int bursts_of_phase [PHASES]  = '{300, 1000, 1000, 300, 150, 400};
    int resets_of_phase [PHASES]  = '{3, 5, 5, 3, 2, 4};

    // ---------------------------------------------------------------- device
    logic       clk = 1'b0;
    logic       rst_n;
    logic       req;
    logic       range_sel;
    logic       done;
    logic [7:0] wake_cycles;
    logic       en;
    logic       range_q;
    logic       ready;

    rastia_ctrl dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .req         (req),
        .range_sel   (range_sel),
        .done        (done),
        .wake_cycles (wake_cycles),
        .en          (en),
        .range_q     (range_q),
        .ready       (ready)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // ---------------------------------------------------------------- tallies
    int seed;
    int failures      = 0;
    int cycles        = 0;
    int bursts        = 0;
    int aborts        = 0;
    int busy_requests = 0;
    int resets        = 0;

    int phase         = 0;
    int phase_bursts  [PHASES];
    int phase_aborts  [PHASES];
    int phase_early   [PHASES];
    int phase_busy    [PHASES];
    int phase_resets  [PHASES];

    task automatic fail(input string message);
        failures++;
        if (failures <= MAX_FAILURES)
            $display("FAIL at %0d ns, phase %0d, wake setting %0d: %s", $time, phase, wake_cycles, message);
    endtask

    function automatic int draw(input int choices);
        return $unsigned($random(seed)) % choices;
    endfunction

    function automatic int wake_time(input logic [7:0] setting);
        return (setting == 0) ? DEFAULT_WAKE : setting;
    endfunction

    // ---------------------------------------------------------------- front end
    // The front end is modelled at the end of its budget: its output settles
    // exactly when the programmed wake-up time has passed after EN rises, and
    // is lost as soon as EN falls.
    realtime en_rise_ns;
    real     settle_ns;

    always @(posedge en) begin
        en_rise_ns = $realtime;
        settle_ns  = wake_time(wake_cycles) * PERIOD_NS;
    end

    function automatic logic front_end_settled();
        return en === 1'b1 && $realtime - en_rise_ns >= settle_ns;
    endfunction

    always @(posedge ready)
        if (!front_end_settled())
            fail($sformatf("READY rose %0.1f ns after EN, before the front end settled at %0.1f ns",
                           $realtime - en_rise_ns, settle_ns));

    // ---------------------------------------------------------------- reference model
    // Sampled on the same edge as the device, from inputs that only move on the
    // falling edge.
    typedef enum {M_IDLE, M_ARMED, M_WAKING, M_READY} model_t;

    model_t model_state;
    logic   model_valid = 1'b0;
    logic   model_en, model_ready, model_range;
    int     model_elapsed, model_target;
    logic   reset_seen;
    logic   reset_edge = 1'b0;

    always @(posedge clk) begin
        reset_edge = rst_n === 1'b0;
        if (rst_n === 1'b0) begin
            if (model_valid && model_state != M_IDLE && !reset_seen) begin
                resets++;
                phase_resets[phase]++;
            end
            reset_seen  = 1'b1;
            model_state = M_IDLE;
            model_en    = 1'b0;
            model_ready = 1'b0;
            model_range = 1'b0;
            model_valid = 1'b1;
        end else if (model_valid) begin
            reset_seen = 1'b0;
            if (req && model_state != M_IDLE) begin
                busy_requests++;
                phase_busy[phase]++;
            end

            case (model_state)
                M_IDLE: if (req) begin
                    model_range = range_sel;
                    model_state = M_ARMED;
                end

                M_ARMED: if (done) begin
                    model_state = M_IDLE;
                    aborts++;
                    phase_aborts[phase]++;
                    phase_early[phase]++;
                end else begin
                    model_en      = 1'b1;
                    model_elapsed = 0;
                    model_target  = wake_time(wake_cycles);
                    model_state   = M_WAKING;
                end

                M_WAKING: if (done) begin
                    model_en    = 1'b0;
                    model_state = M_IDLE;
                    aborts++;
                    phase_aborts[phase]++;
                end else begin
                    model_elapsed++;
                    if (model_elapsed == model_target) begin
                        model_ready = 1'b1;
                        model_state = M_READY;
                    end
                end

                M_READY: if (done) begin
                    model_en    = 1'b0;
                    model_ready = 1'b0;
                    model_state = M_IDLE;
                    bursts++;
                    phase_bursts[phase]++;
                end
            endcase
        end
    end

    // ---------------------------------------------------------------- checks
    logic en_before, range_before;

    task automatic check_cycle();
        cycles++;
        if (en !== model_en)
            fail($sformatf("EN is %b, expected %b", en, model_en));
        if (ready !== model_ready)
            fail($sformatf("READY is %b, expected %b", ready, model_ready));
        if (range_q !== model_range)
            fail($sformatf("RANGE is %b, expected %b", range_q, model_range));
        if (ready === 1'b1 && !front_end_settled())
            fail("READY is high while the front end is not settled");
        if (ready === 1'b1 && en !== 1'b1)
            fail("READY is high while EN is low");
        if (range_q !== range_before && !reset_edge && (en_before !== 1'b0 || en !== 1'b0))
            fail("RANGE moved while EN was high");
        en_before    = en;
        range_before = range_q;
    endtask

    // ---------------------------------------------------------------- ADC model
    // Requests at random gaps with a random range, waits for READY, converts
    // for a random time and pulses done. Some bursts are aborted with done
    // during the wake-up, some carry a request while the controller is busy,
    // and some are cut by a reset.
    typedef enum {A_GAP, A_WAIT, A_CONVERT, A_RESET} adc_t;

    adc_t adc_state;
    int   gap_left, req_cycles, waited, convert_left, reset_left;
    int   abort_at, reset_at, busy_chance;
    int   phase_left_bursts, phase_left_resets, burst_in_phase;
    logic reset_owed;

    task automatic start_phase(input int index);
        phase             = index;
        phase_left_bursts = bursts_of_phase[index];
        phase_left_resets = resets_of_phase[index];
        burst_in_phase    = 0;
        reset_owed        = 1'b0;
        wake_cycles       = wake_of_phase[index];
        $display("phase %0d: wake setting %0d, %0d bursts", index, wake_of_phase[index],
                 bursts_of_phase[index]);
    endtask

    task automatic start_burst();
        int target;
        if (phase == MIXED)
            wake_cycles = wake_of_phase[draw(MIXED)];
        target      = wake_time(wake_cycles);
        req         = 1'b1;
        range_sel   = draw(2);
        req_cycles  = (draw(4) == 0) ? 2 + draw(3) : 1;
        waited      = 0;
        abort_at    = (draw(6) == 0) ? ((draw(4) == 0) ? 1 : 1 + draw(target + 2)) : 0;
        busy_chance = (draw(3) == 0) ? 8 : 0;
        burst_in_phase++;

        // The phase's resets are spread evenly over its bursts and fall
        // between the request and the first conversion cycle. One that an
        // abort forestalls is owed to the next burst.
        if (phase_left_resets > 0 &&
            burst_in_phase % (bursts_of_phase[phase] / (resets_of_phase[phase] + 1)) == 0)
            reset_owed = 1'b1;
        reset_at = reset_owed ? 1 + draw(target + 3) : 0;
    endtask

    task automatic end_burst(input logic pulse_done);
        done     = pulse_done;
        req      = (busy_chance != 0 && draw(4) == 0);
        gap_left = draw(6);
        phase_left_bursts--;
        adc_state = A_GAP;
    endtask

    task automatic adc_step();
        done = 1'b0;
        req  = 1'b0;
        waited++;

        // a reset anywhere in the burst, with the other inputs still moving
        if ((adc_state == A_WAIT || adc_state == A_CONVERT) && reset_at != 0 && waited == reset_at) begin
            rst_n      = 1'b0;
            req        = draw(2);
            done       = draw(2);
            range_sel  = draw(2);
            reset_left = 1 + draw(4);
            adc_state  = A_RESET;
            reset_owed = 1'b0;
            phase_left_resets--;
            return;
        end

        case (adc_state)
            // a stray done now and then, which the idle controller ignores
            A_GAP: begin
                done = draw(16) == 0;
                if (phase_left_bursts == 0) begin
                    if (phase + 1 == PHASES)
                        return;
                    start_phase(phase + 1);
                end else if (gap_left == 0) begin
                    start_burst();
                    adc_state = A_WAIT;
                end else begin
                    gap_left--;
                end
            end

            A_WAIT: begin
                req = (waited < req_cycles) || (busy_chance != 0 && draw(busy_chance) == 0);
                if (abort_at != 0 && waited == abort_at) begin
                    end_burst(1'b1);
                end else if (ready === 1'b1) begin
                    convert_left = 1 + draw(24);
                    adc_state    = A_CONVERT;
                end else if (waited > wake_time(wake_cycles) + 16) begin
                    fail("READY never came");
                    end_burst(1'b1);
                end
            end

            A_CONVERT: begin
                req = busy_chance != 0 && draw(busy_chance) == 0;
                convert_left--;
                if (convert_left == 0)
                    end_burst(1'b1);
            end

            A_RESET: begin
                reset_left--;
                if (reset_left == 0) begin
                    rst_n     = 1'b1;
                    gap_left  = draw(4);
                    adc_state = A_GAP;
                    phase_left_bursts--;
                end else begin
                    rst_n     = 1'b0;
                    req       = draw(2);
                    done      = draw(2);
                    range_sel = draw(2);
                end
            end
        endcase
    endtask

    // ---------------------------------------------------------------- sequence
    initial begin
        if (!$value$plusargs("seed=%d", seed))
            seed = 7;

        rst_n       = 1'b0;
        req         = 1'b0;
        range_sel   = 1'b0;
        done        = 1'b0;
        wake_cycles = 8'd0;
        repeat (3) @(negedge clk);
        rst_n        = 1'b1;
        en_before    = en;
        range_before = range_q;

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
        repeat (2) begin
            @(negedge clk);
            check_cycle();
        end

        // every phase must have met each case at least once
        for (int index = 0; index < PHASES; index++) begin
            $display("phase %0d: %0d bursts, %0d aborts (%0d before EN), %0d busy requests, %0d resets",
                     index, phase_bursts[index], phase_aborts[index], phase_early[index],
                     phase_busy[index], phase_resets[index]);
            if (phase_bursts[index] == 0) fail($sformatf("phase %0d completed no burst", index));
            if (phase_aborts[index] == 0) fail($sformatf("phase %0d aborted no wake-up", index));
            if (phase_early[index] == 0)  fail($sformatf("phase %0d aborted no burst before EN", index));
            if (phase_busy[index] == 0)   fail($sformatf("phase %0d made no busy request", index));
            if (phase_resets[index] == 0) fail($sformatf("phase %0d reset no burst", index));
        end

        $display("cycles = %0d", cycles);
        $display("bursts = %0d", bursts);
        $display("aborts = %0d", aborts);
        $display("busy_requests = %0d", busy_requests);
        $display("resets = %0d", resets);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
