// osage-pulse model: random BPSK pulse train
`timescale 1ns/1ps

module model_train;
    localparam real F_LO = 0.915;   // GHz
    localparam real PI = 3.14159265358979;
    localparam real SPACING = 200.0;   // ns, 183 LO cycles
    localparam real SAMPLE = 0.05;   // ns

    logic       trig = 0, pol = 0, en = 0, holdq = 0, rst_n = 0;
    logic [1:0] rng = 2'd0;
    logic       ramp, done;
    real        vset, lo_phase = 0.0, vtri, env, out;
    int         code, pulses, seed, fd, list;
    string      wave, pulse_list;

    osage_pulse_model dut (.*);

    // LO phase, 10 ps steps
    always #0.01 lo_phase = 2.0 * PI * F_LO * $realtime;

    // the output every 50 ps, far above the band at 0.6 to 1.25 GHz
    always #(SAMPLE) if (fd != 0) $fdisplay(fd, "%.3f %.6e", $realtime, out);

    initial begin
        fd = 0;
        if (!$value$plusargs("vset=%f", vset)) $fatal(1, "model_train: +vset missing");
        if (!$value$plusargs("code=%d", code)) $fatal(1, "model_train: +code missing");
        if (!$value$plusargs("pulses=%d", pulses)) $fatal(1, "model_train: +pulses missing");
        if (!$value$plusargs("seed=%d", seed)) $fatal(1, "model_train: +seed missing");
        if (!$value$plusargs("wave=%s", wave)) $fatal(1, "model_train: +wave missing");
        if (!$value$plusargs("list=%s", pulse_list)) $fatal(1, "model_train: +list missing");
        if (pulses < 1) $fatal(1, "model_train: +pulses must be positive");
        fd = $fopen(wave, "w");
        if (fd == 0) $fatal(1, "model_train: cannot write %s", wave);
        list = $fopen(pulse_list, "w");
        if (list == 0) $fatal(1, "model_train: cannot write %s", pulse_list);

        // reset released at 2 ns; EN held high and HOLDQ low through the train
        #2.1 rst_n = 1;
        #23.2 en = 1;
        rng = code[1:0];

        // each pulse: POL one clock before TRIG, TRIG high for one clock
        for (int k = 0; k < pulses; k++) begin
            pol = $dist_uniform(seed, 0, 1);
            $fdisplay(list, "%0d %.3f %0d", k, $realtime + 10.0, pol);
            #10 trig = 1;
            #10 trig = 0;
            #(SPACING - 20.0);
        end

        $fclose(list);
        $fclose(fd);
        fd = 0;
        $finish;
    end
endmodule
