// osage-pulse real-number model
`timescale 1ns/1ps

module osage_pulse_model #(
    parameter string PARAMS  = "model.params",
    parameter real   STEP_NS = 0.01
) (
    input  logic       trig,
    input  logic       pol,
    input  logic [1:0] rng,
    input  logic       en,
    input  logic       holdq,
    input  logic       rst_n,
    input  real        vset,
    input  real        lo_phase,
    output logic       ramp,
    output logic       done,
    output real        vtri,
    output real        env,
    output real        out
);

    localparam real INF = 1.0e30;
    localparam int  REST = 0, UP = 1, TURN = 2, DOWN = 3;

    // sqrt(2 ln 90): the replica triode drops Ut ln 90
    localparam real LAW_ROOT = 3.0;

    // parameters from the block runs
    real vapex_v, kappa, apex_v, apex_turn_ns;
    real slope_up [0:3];
    real slope_down [0:3];
    real trig_delay_ns, done_delay_ns, tail_hold_ns, chain_delay_ns;
    real seg_low_v, seg_high_v;
    real law_vset [0:2];
    real law_ratio [0:2][0:2];
    real core_peak_v [0:2][0:2];
    real core_rest [0:2][0:2];
    real gain_a1, gain_a3, carrier_lag_rad, leak_v, leak_pol_v;
    real core_tau_ns, chain_tau_ns, core_gain, chain_gain;

    int  loaded = 0;
    int  phase;
    int  code;
    real start_at, rest_at, tail_until, turn_at;
    real sigma_v, peak_v, rest_offset;
    real g_core, env_chain;

    // envelope history for the chain delay
    localparam int DEPTH = 4096;
    real history [0:DEPTH-1];
    int  head;

    localparam int NPARAM = 57;
    real value [0:NPARAM-1];
    bit  given [0:NPARAM-1];

    // slot of each parameter in the file
    function automatic int slot(input string key);
        int a, b;
        if (key == "vapex_v") return 0;
        if (key == "kappa") return 1;
        if (key == "apex_v") return 2;
        if (key == "trig_delay_ns") return 3;
        if (key == "done_delay_ns") return 4;
        if (key == "tail_hold_ns") return 5;
        if (key == "chain_delay_ns") return 6;
        if (key == "seg_low_v") return 7;
        if (key == "seg_high_v") return 8;
        if (key == "gain_a1") return 9;
        if (key == "gain_a3") return 10;
        if (key == "carrier_lag_rad") return 11;
        if (key == "leak_v") return 12;
        if (key == "leak_pol_v") return 13;
        if (key == "apex_turn_ns") return 52;
        if (key == "core_tau_ns") return 53;
        if (key == "chain_tau_ns") return 54;
        if (key == "core_gain") return 55;
        if (key == "chain_gain") return 56;
        for (a = 0; a < 4; a++) begin
            if (key == $sformatf("slope_up_code%0d", a)) return 14 + a;
            if (key == $sformatf("slope_down_code%0d", a)) return 18 + a;
        end
        for (a = 0; a < 3; a++) begin
            if (key == $sformatf("law_vset%0d", a)) return 22 + a;
            for (b = 0; b < 3; b++) begin
                if (key == $sformatf("law_ratio_st%0d_%0d", a, b)) return 25 + 3 * a + b;
                if (key == $sformatf("core_peak_v_st%0d_%0d", a, b)) return 34 + 3 * a + b;
                if (key == $sformatf("core_rest_st%0d_%0d", a, b)) return 43 + 3 * a + b;
            end
        end
        return -1;
    endfunction

    // a line of spaces, tabs and line ends only
    function automatic bit blank(input string line);
        for (int i = 0; i < line.len(); i++)
            if (line[i] != " " && line[i] != "\t" && line[i] != "\n" && line[i] != "\r") return 1'b0;
        return 1'b1;
    endfunction

    // read every parameter exactly once; anything else stops the simulation
    task automatic load_params;
        int    fd, index;
        string path, line, key, rest;
        real   number;
        path = PARAMS;
        if ($value$plusargs("osage_params=%s", path)) ;
        for (int i = 0; i < NPARAM; i++) given[i] = 1'b0;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "osage_pulse_model: cannot open %s", path);
        while (!$feof(fd)) begin
            if ($fgets(line, fd) == 0 || blank(line) || line[0] == "#") continue;
            // exactly "name = number": trailing text (a third field) is refused
            if ($sscanf(line, "%s = %f %s", key, number, rest) != 2)
                $fatal(1, "osage_pulse_model: unreadable line in %s: %s", path, line);
            index = slot(key);
            if (index < 0) $fatal(1, "osage_pulse_model: unknown parameter %s", key);
            if (given[index]) $fatal(1, "osage_pulse_model: %s given twice", key);
            value[index] = number;
            given[index] = 1'b1;
        end
        $fclose(fd);
        for (int i = 0; i < NPARAM; i++)
            if (!given[i]) $fatal(1, "osage_pulse_model: parameter %0d missing from %s", i, path);

        vapex_v         = value[0];
        kappa           = value[1];
        apex_v          = value[2];
        trig_delay_ns   = value[3];
        done_delay_ns   = value[4];
        tail_hold_ns    = value[5];
        chain_delay_ns  = value[6];
        seg_low_v       = value[7];
        seg_high_v      = value[8];
        gain_a1         = value[9];
        gain_a3         = value[10];
        carrier_lag_rad = value[11];
        leak_v          = value[12];
        leak_pol_v      = value[13];
        apex_turn_ns    = value[52];
        core_tau_ns     = value[53];
        chain_tau_ns    = value[54];
        core_gain       = value[55];
        chain_gain      = value[56];
        for (int k = 0; k < 4; k++) begin
            slope_up[k]   = value[14 + k];
            slope_down[k] = value[18 + k];
        end
        for (int j = 0; j < 3; j++) begin
            law_vset[j] = value[22 + j];
            for (int k = 0; k < 3; k++) begin
                law_ratio[j][k]   = value[25 + 3 * j + k];
                core_peak_v[j][k] = value[34 + 3 * j + k];
                core_rest[j][k]   = value[43 + 3 * j + k];
            end
        end
        loaded = 1;
    endtask

    // piecewise-linear in VSET over the three law points, straight beyond the ends
    function automatic real interpolate(input real a0, input real a1, input real a2, input real x);
        if (x <= law_vset[1])
            return a0 + (a1 - a0) * (x - law_vset[0]) / (law_vset[1] - law_vset[0]);
        return a1 + (a2 - a1) * (x - law_vset[1]) / (law_vset[2] - law_vset[1]);
    endfunction

    function automatic int finger_state(input real x);
        return (x > seg_low_v) + (x > seg_high_v);
    endfunction

    // the law at this VSET: sigma in volts of ramp, the core's peak and its rest offset
    task automatic settle_law;
        int  state;
        real ratio, rest, x_rest;
        state   = finger_state(vset);
        ratio   = interpolate(law_ratio[state][0], law_ratio[state][1], law_ratio[state][2], vset);
        peak_v  = interpolate(core_peak_v[state][0], core_peak_v[state][1], core_peak_v[state][2], vset);
        rest    = interpolate(core_rest[state][0], core_rest[state][1], core_rest[state][2], vset);
        sigma_v = ratio * vset / LAW_ROOT;
        x_rest  = kappa * vset;
        rest_offset = rest - $exp(-x_rest * x_rest / (2.0 * sigma_v * sigma_v));
    endtask

    function automatic real vrest;
        return vapex_v - kappa * vset;
    endfunction

    // step weight of a one-pole filter; a zero time constant passes at once
    function automatic real pole(input real tau_ns);
        if (tau_ns <= STEP_NS) return 1.0;
        return STEP_NS / tau_ns;
    endfunction

    // the Gaussian core: exponent of the squared ramp distance from the apex
    function automatic real core(input real v);
        real x;
        x = vapex_v - v;
        return peak_v * ($exp(-x * x / (2.0 * sigma_v * sigma_v)) + rest_offset);
    endfunction

    initial begin
        load_params();
        phase      = REST;
        code       = 0;
        start_at   = INF;
        rest_at    = -INF;
        tail_until = -INF;
        head       = 0;
        for (int i = 0; i < DEPTH; i++) history[i] = 0.0;
        ramp = 1'b0;
        done = 1'b1;
        env  = 0.0;
        out  = 0.0;
        g_core    = 0.0;
        env_chain = 0.0;
        #0;
        settle_law();
        vtri = vrest();
    end

    // trigger: ramp starts after trigen's delay, with the code held from the trigger
    always @(posedge trig) begin
        if (rst_n && phase == REST && start_at == INF) begin
            start_at = $realtime + trig_delay_ns;
            code     = rng;
        end
    end

    // reset returns the ramp to rest at once
    always @(negedge rst_n) begin
        phase    = REST;
        start_at = INF;
        ramp     = 1'b0;
        done     = 1'b1;
        rest_at  = -INF;
    end

    always @(vset) if (loaded && phase == REST) settle_law();

    // ramp, core and carrier path, one step at a time
    always #(STEP_NS) begin : step
        real g, y, sign, delayed;
        int  lag;

        case (phase)
            REST: begin
                vtri = vrest();
                if (rst_n && $realtime >= start_at) begin
                    settle_law();
                    phase    = UP;
                    start_at = INF;
                    ramp     = 1'b1;
                    done     = 1'b0;
                end else if (!done && rst_n && $realtime >= rest_at + done_delay_ns) begin
                    done = 1'b1;
                end
            end
            // the lines meet at VAPEX + apex_v; the current reverses linearly over
            // apex_turn_ns, centred on that meeting point
            UP: begin
                vtri = vtri + slope_up[code] * STEP_NS;
                if (vtri >= vapex_v + apex_v - slope_up[code] * apex_turn_ns / 2.0) begin
                    phase   = TURN;
                    turn_at = $realtime;
                end
            end
            TURN: begin
                if (apex_turn_ns > STEP_NS)
                    vtri = vtri + (slope_up[code] - (slope_up[code] + slope_down[code])
                           * ($realtime - turn_at) / apex_turn_ns) * STEP_NS;
                if ($realtime - turn_at >= apex_turn_ns) phase = DOWN;
            end
            DOWN: begin
                vtri = vtri - slope_down[code] * STEP_NS;
                if (vtri <= vrest()) begin
                    vtri       = vrest();
                    phase      = REST;
                    ramp       = 1'b0;
                    rest_at    = $realtime;
                    tail_until = $realtime + tail_hold_ns;
                end
            end
        endcase

        // one pole each for the core's output and the chain's envelope, each with the
        // gain that restores its measured peak, then the chain's remaining delay
        g_core = g_core + (core(vtri) - g_core) * pole(core_tau_ns);
        g = core_gain * g_core;
        history[head] = g;
        lag = $rtoi(chain_delay_ns / STEP_NS + 0.5);
        if (lag > DEPTH - 1) lag = DEPTH - 1;
        delayed = history[(head - lag + DEPTH) % DEPTH];
        head = (head + 1) % DEPTH;

        // tails on while EN and (RAMP, held past its fall, or HOLDQ)
        sign = pol ? 1.0 : -1.0;
        if (en && (ramp || holdq || $realtime < tail_until)) begin
            env_chain = env_chain + (gain_a1 * delayed + gain_a3 * delayed * delayed * delayed
                        - env_chain) * pole(chain_tau_ns);
            env = chain_gain * env_chain;
            y   = sign * env * $sin(lo_phase - carrier_lag_rad)
                + (leak_v + sign * leak_pol_v) * $sin(lo_phase - carrier_lag_rad);
            out = y;
        end else begin
            env_chain = 0.0;
            env = 0.0;
            out = 0.0;
        end
    end

endmodule
