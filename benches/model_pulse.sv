// osage-pulse model: one pulse, timed as the transistor benches
`timescale 1ns/1ps

module model_pulse;
    localparam real F_LO = 0.915;   // GHz
    localparam real PI = 3.14159265358979;

    logic       trig = 0, pol = 0, en = 0, holdq = 0, rst_n = 0;
    logic [1:0] rng = 2'd0;
    logic       ramp, done;
    real        vset, lo_phase = 0.0, vtri, env, out;
    real        tstop, polarity;
    int         code, fd;
    string      params, wave;

    osage_pulse_model dut (.*);

    // LO phase, 10 ps steps
    always #0.01 lo_phase = 2.0 * PI * F_LO * $realtime;

    // sample the output every 10 ps
    always #0.01 if (fd != 0) $fdisplay(fd, "%.5e %.6e %.6e %.6e", $realtime * 1e-9, out, env, vtri);

    initial begin
        fd = 0;
        if (!$value$plusargs("vset=%f", vset)) $fatal(1, "model_pulse: +vset missing");
        if (!$value$plusargs("code=%d", code)) $fatal(1, "model_pulse: +code missing");
        if (!$value$plusargs("tstop=%f", tstop)) $fatal(1, "model_pulse: +tstop missing");
        if (!$value$plusargs("pol=%f", polarity)) polarity = 1.0;
        if (!$value$plusargs("wave=%s", wave)) $fatal(1, "model_pulse: +wave missing");
        fd = $fopen(wave, "w");
        if (fd == 0) $fatal(1, "model_pulse: cannot write %s", wave);

        // reset released at 2 ns; EN, POL and RNG one clock before TRIG
        #2.1 rst_n = 1;
        #23.2;
        en = 1;
        pol = polarity > 0.0;
        rng = code[1:0];
        #10 trig = 1;
        #10 trig = 0;
        #(tstop - 45.3);
        $fclose(fd);
        fd = 0;
        $finish;
    end
endmodule
