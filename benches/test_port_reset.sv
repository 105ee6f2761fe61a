`timescale 1ns / 1ps

module test_port_reset;

    // every input starts unknown, as at power-up
    logic sclk;
    logic sdi;
    logic sen;
    logic rst_n;
    wire  sdo;
    wire  det_en;
    wire  tone_en;

    test_port dut (.*);

    localparam int HALF = 50;
    localparam logic [7:0] BOTH_ON = 8'b1010_0011;

    logic [2:0] unknown;
    int         wrong;
    int         checks;
    int         setup_errors;

    // every output must be known and at its reset value
    task automatic check_output(input int index, input string name, input logic value, input string step);
        if (value !== 1'b0 && value !== 1'b1) begin
            unknown[index] = 1'b1;
            $display("unknown %s = %b at %0t, %s", name, value, $realtime, step);
        end else if (value !== 1'b0) begin
            wrong++;
            $display("%s = 1 at %0t, %s", name, $realtime, step);
        end
    endtask

    task automatic check(input string step);
        checks++;
        check_output(0, "sdo", sdo, step);
        check_output(1, "det_en", det_en, step);
        check_output(2, "tone_en", tone_en, step);
    endtask

    task automatic write_word(input logic [7:0] word);
        sen = 1'b0;
        #HALF;
        for (int i = 7; i >= 0; i--) begin
            sdi = word[i];
            #HALF sclk = 1'b1;
            #HALF sclk = 1'b0;
        end
        #HALF sen = 1'b1;
        #HALF;
    endtask

    // leaves the port in test mode, so that a reset has something to clear
    task automatic enter_test_mode(input string step);
        rst_n = 1'b1;
        sclk  = 1'b0;
        sen   = 1'b1;
        #HALF;
        write_word(BOTH_ON);
        if ({sdo, det_en, tone_en} !== 3'b111) begin
            setup_errors++;
            $display("setup error: sdo det_en tone_en = %b before %s", {sdo, det_en, tone_en}, step);
        end
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        unknown = '0;
        wrong = 0;
        checks = 0;
        setup_errors = 0;

        // power-up with every input unknown
        #10 rst_n = 1'b0;
        #1 check("power-up, inputs unknown");
        #100 check("power-up, held");

        // reset in the middle of a shift, with sclk high
        enter_test_mode("mid-shift");
        sen = 1'b0;
        #HALF;
        for (int i = 0; i < 3; i++) begin
            sdi = i[0];
            #HALF sclk = 1'b1;
            #HALF sclk = 1'b0;
        end
        sdi = 1'b1;
        #HALF sclk = 1'b1;
        #(HALF / 2) rst_n = 1'b0;
        #1 check("mid-shift, sclk high");
        #(HALF / 2) sclk = 1'b0;
        #1 check("mid-shift, sclk low again");

        // sclk and sen toggle while reset is held, with sdi high and then unknown
        for (int i = 0; i < 8; i++) begin
            #HALF sclk = 1'b1;
            #1 check("sclk rising in reset, sen low");
            #HALF sclk = 1'b0;
        end
        #HALF sen = 1'b1;
        #1 check("sen rising in reset");
        sdi = 1'bx;
        for (int i = 0; i < 4; i++) begin
            #HALF sen = 1'b0;
            #HALF sclk = 1'b1;
            #1 check("sclk rising in reset, sdi unknown");
            #HALF sclk = 1'b0;
            #HALF sen = 1'b1;
            #1 check("sen rising in reset, sdi unknown");
        end
        sclk = 1'bx;
        sen  = 1'bx;
        #HALF check("sclk and sen unknown in reset");
        #HALF rst_n = 1'b1;
        #1 check("release, clocks unknown");

        // reset on the same step as a clock edge
        enter_test_mode("reset with sclk rising");
        sen = 1'b0;
        #HALF;
        sdi   = 1'b1;
        sclk  = 1'b1;
        rst_n = 1'b0;
        #1 check("reset with sclk rising");
        #HALF sclk = 1'b0;

        enter_test_mode("reset with sen rising");
        sen = 1'b0;
        #HALF;
        write_word(BOTH_ON);
        sen = 1'b0;
        #HALF;
        sen   = 1'b1;
        rst_n = 1'b0;
        #1 check("reset with sen rising");

        // a 1 ns reset pulse
        enter_test_mode("short pulse");
        rst_n = 1'b0;
        #1 rst_n = 1'b1;
        #1 check("after a 1 ns reset pulse");

        $display("checks = %0d", checks);
        $display("setup_errors = %0d", setup_errors);
        $display("wrong_outputs = %0d", wrong);
        $display("unknown_outputs = %0d", $countones(unknown));
        $display("reset test done");
        $finish;
    end

    // watchdog by simulated time
    initial begin
        #100_000;
        $display("watchdog: the reset test did not finish");
        $fatal(1);
    end

endmodule
