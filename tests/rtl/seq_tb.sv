// Sequencer RTL testbench
`timescale 1ns/1ps
module seq_tb;
    logic clk = 0, rst_n, data = 0, strobe = 0, range1 = 0, range0 = 0, hold = 0, done = 1;
    logic trig, pol, en, holdq, rng1, rng0, busy, overrun;
    int errors = 0;
    int pulses = 0;
    logic [2:0] seen_pol [0:7];

    seq dut (.*);

    always #5 clk = ~clk;

    // ramp stand-in: DONE low for 60 ns after each trigger
    always @(posedge trig) begin
        if (!en) begin
            errors++;
            $display("FAIL: trigger with EN low at %0t", $time);
        end
        seen_pol[pulses] = {pol, rng1, rng0};
        pulses++;
        #1 done = 0;
        #60 done = 1;
    end

    task automatic strobe_once(input logic d, input logic [1:0] r);
        @(negedge clk);
        strobe = 1; data = d; {range1, range0} = r;
        @(negedge clk);
        strobe = 0; data = ~d; {range1, range0} = ~r;
    endtask

    task automatic expect_pulse(input int index, input logic [2:0] want);
        if (pulses <= index) begin
            errors++;
            $display("FAIL: pulse %0d missing", index);
        end else if (seen_pol[index] !== want) begin
            errors++;
            $display("FAIL: pulse %0d pol/range %b, want %b", index, seen_pol[index], want);
        end
    endtask

    initial begin
        // reset leaves every output known and low
        #0.5 rst_n = 0;
        #1;
        if ({trig, pol, en, holdq, rng1, rng0, busy, overrun} !== 8'b0) begin
            errors++;
            $display("FAIL: outputs after reset %b", {trig, pol, en, holdq, rng1, rng0, busy, overrun});
        end
        #30 rst_n = 1;
        #40;

        // one strobe, then a held one whose inputs change right after it
        strobe_once(1, 2'b10);
        #30;
        strobe_once(0, 2'b01);
        #300;
        expect_pulse(0, 3'b110);
        expect_pulse(1, 3'b001);
        if (en) begin errors++; $display("FAIL: EN still high"); end

        // a third strobe while one is held sets OVERRUN
        strobe_once(1, 2'b00);
        #20 strobe_once(1, 2'b00);
        #20 strobe_once(0, 2'b00);
        #300;
        if (!overrun) begin errors++; $display("FAIL: no overrun"); end
        if (pulses != 4) begin errors++; $display("FAIL: %0d pulses, want 4", pulses); end

        // HOLD takes POL from DATA with no trigger
        @(negedge clk); hold = 1; data = 1;
        repeat (4) @(negedge clk);
        if (!(en && holdq && pol)) begin errors++; $display("FAIL: hold window en=%b holdq=%b pol=%b", en, holdq, pol); end
        hold = 0; data = 0;
        repeat (3) @(negedge clk);
        if (en || holdq) begin errors++; $display("FAIL: hold did not close"); end
        if (pulses != 4) begin errors++; $display("FAIL: trigger during hold"); end

        // reset mid-pulse closes the window
        strobe_once(1, 2'b11);
        #25 rst_n = 0;
        #1 if (en || trig) begin errors++; $display("FAIL: reset left EN/TRIG high"); end
        #20 rst_n = 1;

        $display("seq_tb: %0d pulses, %0d errors", pulses, errors);
        $display("%0d passed, %0d failed", errors == 0 ? 1 : 0, errors == 0 ? 0 : 1);
        $finish;
    end
endmodule
