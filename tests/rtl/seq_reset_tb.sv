// Sequencer reset test
`timescale 1ns/1ps
module seq_reset_tb;
    localparam real PERIOD = 10.0;
    localparam real STEP   = 0.04;

    logic clk = 0, rst_n, data = 0, strobe = 0, range1 = 0, range0 = 0, hold = 0;
    logic done, ramp;
    logic trig, pol, en, holdq, rng1, rng0, busy, overrun;
    real  vset = 0.37, lo_phase = 0.0, vtri, env, out;

    seq dut (
        .clk, .rst_n, .data, .strobe, .range1, .range0, .hold, .done,
        .trig, .pol, .en, .holdq, .rng1, .rng0, .busy, .overrun
    );

    osage_pulse_model #(.STEP_NS(STEP)) model (
        .trig, .pol, .rng({rng1, rng0}), .en, .holdq, .rst_n, .vset, .lo_phase,
        .ramp, .done, .vtri, .env, .out
    );

    always #(PERIOD / 2) clk = ~clk;

    // count an output once, however many checks see it unknown
    logic [9:0] unknown = '0;
    int         points = 0;

    function automatic string output_name(input int index);
        if (index == 9) return "TRIG";
        if (index == 8) return "POL";
        if (index == 7) return "EN";
        if (index == 6) return "HOLDQ";
        if (index == 5) return "RNG1";
        if (index == 4) return "RNG0";
        if (index == 3) return "BUSY";
        if (index == 2) return "OVERRUN";
        if (index == 1) return "DONE";
        return "RAMP";
    endfunction

    task automatic look(input string where);
        logic [9:0] seen;
        seen = {trig, pol, en, holdq, rng1, rng0, busy, overrun, done, ramp};
        points++;
        for (int i = 0; i < 10; i++) begin
            if ($isunknown(seen[i])) begin
                $display("FAIL at %0.3f ns: %s is %b %s", $realtime, output_name(i), seen[i], where);
                unknown[i] = 1;
            end
        end
    endtask

    task automatic strobe_once(input logic value, input logic [1:0] code);
        @(negedge clk);
        strobe = 1;
        data   = value;
        {range1, range0} = code;
        @(negedge clk);
        strobe = 0;
    endtask

    task automatic reset_and_look(input string what);
        rst_n = 0;
        #1 look($sformatf("just after the reset edge, %s", what));
        repeat (3) @(negedge clk);
        look($sformatf("three clocks into reset, %s", what));
        rst_n = 1;
        #1 look($sformatf("just after release, %s", what));
        repeat (3) @(negedge clk);
        look($sformatf("three clocks after release, %s", what));
        repeat (10) @(negedge clk);
        look($sformatf("ten clocks after release, %s", what));
    endtask

    initial begin
        // reset from power-up, before the first clock edge
        $display("seq_reset_tb: reset at power-up");
        #1 reset_and_look("power-up");

        $display("seq_reset_tb: reset mid-pulse");
        strobe_once(1, 2'd3);
        for (int i = 0; i < 10 && ramp !== 1'b1; i++) @(negedge clk);
        #21.7 reset_and_look("mid-pulse");

        $display("seq_reset_tb: reset during HOLD");
        @(negedge clk);
        hold = 1;
        data = 1;
        repeat (5) @(negedge clk);
        #2.9 reset_and_look("HOLD");
        hold = 0;

        $display("seq_reset_tb: reset with a strobe held and OVERRUN set");
        strobe_once(0, 2'd2);
        strobe_once(1, 2'd1);
        strobe_once(1, 2'd0);
        #3.3 reset_and_look("strobe held");

        $display("seq_reset_tb: %0d outputs checked at %0d points", 10, points);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end
endmodule
