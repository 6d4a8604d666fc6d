// Sequencer testbench around the model
`timescale 1ns/1ps
module seq_tb;
    localparam real PERIOD    = 10.0;
    localparam real STEP      = 0.04;
    localparam real F_LO      = 0.915;
    localparam real PI        = 3.14159265358979;
    localparam real VSET      = 0.37;
    localparam real PULSE_V   = 0.02;
    localparam real WIDTH_TOL = 0.05;
    localparam int  TIMEOUT   = 24;
    localparam int  STROBES   = 200;
    localparam int  SEED      = 1;
    localparam int  MAX_CLOCKS = 20000;
    localparam int  MAX_SAMPLES = 8192;
    localparam int  IDLE = 0, OPEN = 1, FIRE = 2, LEAVE = 3, BACK = 4, HELD = 5;

    logic clk = 0, rst_n, data = 0, strobe = 0, range1 = 0, range0 = 0, hold = 0;
    logic done = 1'b1, model_done, ramp;
    logic trig, pol, en, holdq, rng1, rng0, busy, overrun;
    real  vset = VSET, lo_phase = 0.0, vtri, env, out;

    seq #(.TIMEOUT(TIMEOUT)) dut (
        .clk, .rst_n, .data, .strobe, .range1, .range0, .hold, .done,
        .trig, .pol, .en, .holdq, .rng1, .rng0, .busy, .overrun
    );

    osage_pulse_model #(.STEP_NS(STEP)) model (
        .trig, .pol, .rng({rng1, rng0}), .en, .holdq, .rst_n, .vset, .lo_phase,
        .ramp, .done(model_done), .vtri, .env, .out
    );

    always #(PERIOD / 2) clk = ~clk;

    int failures = 0, checks = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.3f ns: %s", $realtime, what);
    endtask

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) fail(what);
    endtask

    // draw from one fixed-seed xorshift
    int unsigned random_state = SEED;

    function automatic int draw(input int bound);
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return int'(random_state % bound);
    endfunction

    // read slopes and carrier lag from the model's parameter file
    real slope_up [0:3], slope_down [0:3], width_ns [0:3];
    real lag_rad;

    task automatic read_params;
        int    fd, found;
        string path, line, key, rest;
        real   number;
        if (!$value$plusargs("osage_params=%s", path)) $fatal(1, "seq_tb: +osage_params missing");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "seq_tb: cannot open %s", path);
        found = 0;
        while (!$feof(fd)) begin
            if ($fgets(line, fd) == 0 || $sscanf(line, "%s", key) < 1 || key[0] == "#") continue;

            // reject trailing text, which would leave a truncated number (0.01.82 reads as 0.01)
            if ($sscanf(line, "%s = %f %s", key, number, rest) != 2)
                $fatal(1, "seq_tb: unreadable line in %s: %s", path, line);
            for (int code = 0; code < 4; code++) begin
                if (key == $sformatf("slope_up_code%0d", code)) begin
                    slope_up[code] = number;
                    found |= 1 << code;
                end
                if (key == $sformatf("slope_down_code%0d", code)) begin
                    slope_down[code] = number;
                    found |= 16 << code;
                end
            end
            if (key == "carrier_lag_rad") begin
                lag_rad = number;
                found |= 256;
            end
        end
        $fclose(fd);
        if (found != 511) $fatal(1, "seq_tb: slopes or carrier lag missing from %s", path);

        // expect the envelope's full width at half maximum from both slopes
        for (int code = 0; code < 4; code++) begin
            if (slope_up[code] <= 0.0 || slope_down[code] <= 0.0) $fatal(1, "seq_tb: slope of code %0d not positive", code);
            width_ns[code] = $sqrt(2.0 * $ln(2.0)) * VSET / 3.0 * (1.0 / slope_up[code] + 1.0 / slope_down[code]);
        end
    endtask

    // delay DONE to the sequencer, edge by edge
    // Edges are kept in order, so a short delay after a long one cannot swap them.
    real done_delay = 0.0, done_last = 0.0;
    bit  random_done = 0;

    always @(model_done) begin : done_path
        real at;
        if (random_done) done_delay = draw(10000) * 0.001;
        at = $realtime + done_delay;
        if (at <= done_last) at = done_last + 0.001;
        done_last = at;
        done <= #(at - $realtime) model_done;
    end

    // model the sequencer from its description
    int         ref_phase = IDLE, ref_count = 0;
    logic [1:0] ref_sync = 2'b00;
    logic       ref_trig = 0, ref_pol = 0, ref_en = 0, ref_holdq = 0, ref_overrun = 0;
    logic [1:0] ref_range = 2'b00;
    bit         waiting = 0;
    logic       waiting_data;
    logic [1:0] waiting_range;
    int         waiting_strobe;
    int         strobes = 0, dropped = 0, fired_total = 0;

    // queue firings with their strobe number, DATA and RANGE
    int fired_strobe [$];
    int fired_data [$];
    int fired_code [$];

    logic ref_busy;
    assign ref_busy = (ref_phase != IDLE) || waiting;

    task automatic ref_clear;
        ref_phase   = IDLE;
        ref_count   = 0;
        ref_sync    = 2'b00;
        ref_trig    = 0;
        ref_pol     = 0;
        ref_en      = 0;
        ref_holdq   = 0;
        ref_overrun = 0;
        ref_range   = 2'b00;
        waiting     = 0;
        fired_strobe.delete();
        fired_data.delete();
        fired_code.delete();
    endtask

    always @(posedge clk or negedge rst_n) begin : reference
        logic       ready, go, start, start_data;
        logic [1:0] start_range;
        int         start_strobe;
        if (!rst_n) begin
            ref_clear();
        end else begin
            ready = ref_sync[1];
            ref_sync = {ref_sync[0], done};
            ref_trig = 0;

            // take, hold or refuse the strobe
            go = (ref_phase == IDLE) && ready && !hold;
            start = 0;
            if (go && waiting) begin
                start = 1;
                {start_data, start_range, start_strobe} = {waiting_data, waiting_range, waiting_strobe};
                waiting = 0;
            end else if (go && strobe) begin
                start = 1;
                {start_data, start_range, start_strobe} = {data, range1, range0, strobes};
            end
            if (strobe && !(start && start_strobe == strobes)) begin
                if (waiting) begin
                    ref_overrun = 1;
                    dropped++;
                end else begin
                    waiting = 1;
                    {waiting_data, waiting_range, waiting_strobe} = {data, range1, range0, strobes};
                end
            end

            // open, trigger and close the window
            case (ref_phase)
                IDLE: begin
                    ref_count = 0;
                    if (hold) begin
                        ref_phase = HELD;
                        ref_en    = 1;
                        ref_holdq = 1;
                        ref_pol   = data;
                    end else if (start) begin
                        ref_phase = OPEN;
                        ref_en    = 1;
                        ref_pol   = start_data;
                        ref_range = start_range;
                        fired_strobe.push_back(start_strobe);
                        fired_data.push_back(start_data);
                        fired_code.push_back(start_range);
                        fired_total++;
                    end
                end
                OPEN: begin
                    ref_phase = FIRE;
                    ref_trig  = 1;
                end
                FIRE: ref_phase = LEAVE;
                LEAVE: begin
                    ref_count++;
                    if (!ready) ref_phase = BACK;
                    else if (ref_count == TIMEOUT) begin
                        ref_phase = IDLE;
                        ref_en    = 0;
                    end
                end
                BACK: begin
                    ref_count++;
                    if (ready || ref_count == TIMEOUT) begin
                        ref_phase = IDLE;
                        ref_en    = 0;
                    end
                end
                HELD: begin
                    if (!hold) begin
                        ref_phase = IDLE;
                        ref_en    = 0;
                        ref_holdq = 0;
                    end
                end
            endcase
        end
    end

    // compare with the reference between clocks
    // A mismatch counts once when it starts, not again for every clock it lasts.
    bit         comparing = 0, reset_between = 0;
    logic [7:0] differing = '0;
    logic [3:0] last_window = '0;

    function automatic string output_name(input int index);
        if (index == 7) return "TRIG";
        if (index == 6) return "POL";
        if (index == 5) return "EN";
        if (index == 4) return "HOLDQ";
        if (index == 3) return "RNG1";
        if (index == 2) return "RNG0";
        if (index == 1) return "BUSY";
        return "OVERRUN";
    endfunction

    always @(negedge rst_n) reset_between = 1;

    always @(negedge clk) if (comparing) begin : compare
        logic [7:0] seen, want;
        seen = {trig, pol, en, holdq, rng1, rng0, busy, overrun};
        want = {ref_trig, ref_pol, ref_en, ref_holdq, ref_range, ref_busy, ref_overrun};
        for (int i = 0; i < 8; i++) begin
            checks++;
            if (seen[i] !== want[i]) begin
                if (!differing[i]) fail($sformatf("%s is %b, reference %b", output_name(i), seen[i], want[i]));
                differing[i] = 1;
            end else begin
                differing[i] = 0;
            end
        end

        // allow POL and RNG to move only with EN low, or by reset
        if (!reset_between && last_window[3] && last_window[2:0] !== {pol, rng1, rng0})
            fail($sformatf("POL/RNG changed from %b to %b with EN high", last_window[2:0], {pol, rng1, rng0}));
        last_window   = {en, pol, rng1, rng0};
        reset_between = 0;
    end

    // match every trigger to the reference's next firing
    bit   expecting = 0;
    int   expect_strobe, expect_code, triggers = 0;
    logic expect_data;

    always @(posedge trig) if (rst_n === 1'b1) begin
        triggers++;
        if (expecting) fail($sformatf("strobe %0d: its trigger gave no pulse", expect_strobe));
        expecting = 0;
        checks++;
        if (fired_strobe.size() == 0) begin
            fail("trigger with no strobe behind it");
        end else begin
            expect_strobe = fired_strobe.pop_front();
            expect_data   = fired_data.pop_front();
            expect_code   = fired_code.pop_front();
            expecting     = 1;
            check(en === 1'b1, $sformatf("strobe %0d: trigger with EN low", expect_strobe));
            check({pol, rng1, rng0} === {expect_data, 2'(expect_code)},
                  $sformatf("strobe %0d: POL/RNG %b at the trigger, its own %b", expect_strobe,
                            {pol, rng1, rng0}, {expect_data, 2'(expect_code)}));
        end
    end

    // log measured pulses
    int   pulses = 0;
    logic pulse_pol [0:1023];
    int   pulse_code [0:1023];
    real  width_low = 1.0e9, width_high = 0.0;

    bit  in_pulse = 0, aborted = 0;
    int  samples;
    real envelope [0:MAX_SAMPLES-1];
    real carrier, carrier_norm;

    always @(negedge rst_n) begin
        expecting = 0;
        if (in_pulse) aborted = 1;
    end

    function automatic real magnitude(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    // find the code of a width, within the tolerance, else -1
    function automatic int code_of(input real width);
        for (int code = 0; code < 4; code++)
            if (magnitude(width / width_ns[code] - 1.0) <= WIDTH_TOL) return code;
        return -1;
    endfunction

    task automatic end_pulse;
        real peak, half, rise, fall, width, sense;
        int  first, last, code;
        logic sign;

        peak = 0.0;
        for (int i = 0; i < samples; i++) if (envelope[i] > peak) peak = envelope[i];
        half = peak / 2.0;
        first = 0;
        while (first < samples - 1 && envelope[first] < half) first++;
        last = samples - 1;
        while (last > 0 && envelope[last] < half) last--;

        // interpolate both crossings between samples
        rise = first;
        if (first > 0) rise = first - (envelope[first] - half) / (envelope[first] - envelope[first - 1]);
        fall = last;
        if (last < samples - 1) fall = last + (envelope[last] - half) / (envelope[last] - envelope[last + 1]);
        width = (fall - rise) * STEP;
        sense = carrier / carrier_norm;
        sign  = sense > 0.0;
        code  = code_of(width);

        if (pulses < 1024) begin
            pulse_pol[pulses]  = sign;
            pulse_code[pulses] = code;
        end
        pulses++;

        checks++;
        if (!expecting) begin
            fail($sformatf("pulse with no trigger, %0.2f ns wide, peak %0.1f mV", width, peak * 1e3));
        end else begin
            check(sign === expect_data && magnitude(sense) > 0.5,
                  $sformatf("strobe %0d: carrier sense %0.2f against the LO, DATA %b", expect_strobe, sense, expect_data));
            check(magnitude(width / width_ns[expect_code] - 1.0) <= WIDTH_TOL,
                  $sformatf("strobe %0d: %0.2f ns wide at half peak, code %0d is %0.2f ns", expect_strobe, width,
                            expect_code, width_ns[expect_code]));
            if (width / width_ns[expect_code] < width_low) width_low = width / width_ns[expect_code];
            if (width / width_ns[expect_code] > width_high) width_high = width / width_ns[expect_code];
        end
        expecting = 0;
    endtask

    // sample the envelope and step the LO half a step off the model's steps
    // Sampling between the model's steps reads its output and the LO phase it used without a race.
    initial begin
        #(STEP / 2);
        forever begin
            if (env > PULSE_V) begin
                if (!in_pulse) begin
                    in_pulse     = 1;
                    samples      = 0;
                    carrier      = 0.0;
                    carrier_norm = 0.0;
                end
                if (samples < MAX_SAMPLES) begin
                    envelope[samples] = env;
                    samples++;
                end
                carrier      += out * $sin(lo_phase - lag_rad);
                carrier_norm += env * $sin(lo_phase - lag_rad) ** 2;
            end else if (in_pulse) begin
                in_pulse = 0;
                if (aborted) aborted = 0;
                else if (samples >= MAX_SAMPLES) fail("pulse longer than the sample store");
                else end_pulse();
            end
            lo_phase = 2.0 * PI * F_LO * ($realtime + STEP / 2);
            #(STEP);
        end
    end

    // stop a run that hangs
    int clocks = 0;
    always @(posedge clk) begin
        clocks++;
        if (clocks > MAX_CLOCKS) $fatal(1, "seq_tb: no end after %0d clocks", MAX_CLOCKS);
    end

    // drive the inputs
    task automatic strobe_once(input logic value, input logic [1:0] code);
        @(negedge clk);
        strobe = 1;
        data   = value;
        {range1, range0} = code;
        strobes++;
        @(negedge clk);
        strobe = 0;
        data   = ~value;
        {range1, range0} = ~code;
    endtask

    task automatic settle;
        int quiet;
        quiet = 0;
        for (int i = 0; i < 400 && quiet < 4; i++) begin
            @(negedge clk);
            quiet = (busy === 1'b0 && en === 1'b0 && model_done === 1'b1 && done === 1'b1 && !in_pulse) ? quiet + 1 : 0;
        end
        check(quiet >= 4, "sequencer still busy after 400 clocks");
    endtask

    task automatic expect_count(input int first, input int count, input string what);
        check(pulses - first == count, $sformatf("%s: %0d pulses, want %0d", what, pulses - first, count));
    endtask

    task automatic expect_pulse(input int index, input logic value, input int code, input string what);
        checks++;
        if (index >= pulses || index >= 1024)
            fail($sformatf("%s: pulse %0d missing", what, index));
        else if (pulse_pol[index] !== value || pulse_code[index] != code)
            fail($sformatf("%s: pulse %0d polarity %b code %0d, want %b code %0d", what, index,
                           pulse_pol[index], pulse_code[index], value, code));
    endtask

    task automatic release_reset;
        repeat (2) @(negedge clk);
        rst_n = 1;
        repeat (4) @(negedge clk);
    endtask

    task automatic random_inputs;
        data = draw(2);
        {range1, range0} = draw(4);
    endtask

    int first, count_before, triggers_before;

    initial begin
        read_params();
        $display("seq_tb: VSET %0.2f V, half-peak widths %0.2f %0.2f %0.2f %0.2f ns for codes 0 to 3",
                 VSET, width_ns[0], width_ns[1], width_ns[2], width_ns[3]);

        #1 rst_n = 0;
        comparing = 1;
        release_reset();

        $display("seq_tb: inputs toggle with no strobe");
        first = pulses;
        triggers_before = triggers;
        repeat (30) begin
            @(negedge clk);
            random_inputs();
        end
        settle();
        expect_count(first, 0, "no strobe");
        check(triggers == triggers_before, "trigger with no strobe");

        $display("seq_tb: one pulse at each code and polarity");
        for (int code = 0; code < 4; code++) begin
            for (int value = 0; value < 2; value++) begin
                first = pulses;
                strobe_once(value, code);
                settle();
                expect_count(first, 1, $sformatf("single strobe DATA %0d code %0d", value, code));
                expect_pulse(first, value, code, "single strobe");
            end
        end

        $display("seq_tb: back-to-back strobes, the second held");
        first = pulses;
        strobe_once(1, 2'd2);
        repeat (2) @(negedge clk);
        strobe_once(0, 2'd1);
        settle();
        expect_count(first, 2, "held strobe");
        expect_pulse(first, 1, 2, "first of two");
        expect_pulse(first + 1, 0, 1, "held strobe");

        first = pulses;
        strobe_once(0, 2'd3);
        strobe_once(1, 2'd0);
        settle();
        expect_count(first, 2, "strobes on alternate clocks");
        expect_pulse(first, 0, 3, "first of two");
        expect_pulse(first + 1, 1, 0, "held strobe");
        check(overrun === 1'b0, "OVERRUN with one strobe held");

        $display("seq_tb: a third strobe while one is held");
        first = pulses;
        strobe_once(1, 2'd0);
        strobe_once(0, 2'd3);
        strobe_once(1, 2'd1);
        settle();
        expect_count(first, 2, "third strobe");
        expect_pulse(first, 1, 0, "first of three");
        expect_pulse(first + 1, 0, 3, "held strobe");
        check(overrun === 1'b1, "no OVERRUN after a third strobe");

        $display("seq_tb: HOLD at both polarities");
        for (int value = 1; value >= 0; value--) begin
            first = pulses;
            triggers_before = triggers;
            @(negedge clk);
            hold = 1;
            data = value;
            repeat (8) @(negedge clk);
            check(en === 1'b1 && holdq === 1'b1 && pol === value,
                  $sformatf("HOLD with DATA %0d: EN %b HOLDQ %b POL %b", value, en, holdq, pol));
            hold = 0;
            data = ~value;
            repeat (3) @(negedge clk);
            check(en === 1'b0 && holdq === 1'b0, "window still open after HOLD");
            settle();
            check(triggers == triggers_before, "trigger during HOLD");
            expect_count(first, 0, "HOLD");
        end
        check(overrun === 1'b1, "OVERRUN cleared without reset");

        $display("seq_tb: reset mid-pulse");
        first = pulses;
        strobe_once(1, 2'd3);
        for (int i = 0; i < 10 && ramp !== 1'b1; i++) @(negedge clk);
        #23.3 rst_n = 0;
        #1;
        check({trig, pol, en, holdq, rng1, rng0, busy, overrun} === 8'b0,
              $sformatf("outputs in reset %b", {trig, pol, en, holdq, rng1, rng0, busy, overrun}));
        check(model_done === 1'b1 && ramp === 1'b0 && env == 0.0, "model not at rest in reset");
        release_reset();
        expect_count(first, 0, "pulse cut by reset");
        strobe_once(0, 2'd1);
        settle();
        expect_count(first, 1, "strobe after reset");
        expect_pulse(first, 0, 1, "strobe after reset");

        $display("seq_tb: %0d random strobes, seed %0d", STROBES, SEED);
        count_before = pulses;
        random_done = 1;
        for (int i = 0; i < STROBES; i++) begin
            int gap;

            // reset now and then, off the clock edges
            if (i % 50 == 37) begin
                int offset;
                @(negedge clk);
                offset = 1 + draw(9998);
                if (offset == 5000) offset = 5001;
                #(offset * 0.001) rst_n = 0;
                release_reset();
            end

            @(negedge clk);
            strobe = 1;
            random_inputs();
            strobes++;
            gap = 1 + draw(12);
            repeat (gap) begin
                @(negedge clk);
                strobe = 0;
                random_inputs();
            end
        end
        random_done = 0;
        settle();
        check(fired_strobe.size() == 0, $sformatf("%0d firings never triggered", fired_strobe.size()));
        check(!expecting, "last trigger gave no pulse");
        $display("seq_tb: random run, %0d pulses, %0d strobes refused with OVERRUN", pulses - count_before, dropped);

        $display("seq_tb: %0d strobes, %0d triggers, %0d pulses, half-peak width %0.3f to %0.3f of the expected",
                 strobes, triggers, pulses, width_low, width_high);
        $display("seq_tb: %0d checks passed, %0d failed", checks - failures, failures);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
