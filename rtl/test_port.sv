`timescale 1ns / 1ps

module test_port (
    input  logic sclk,
    input  logic sdi,
    input  logic sen,
    input  logic rst_n,
    output logic sdo,
    output logic det_en,
    output logic tone_en
);

    localparam logic [3:0] KEY = 4'b1010;

    logic [7:0] shift;
    logic       unlocked;

    // shift register, msb first
    always_ff @(posedge sclk or negedge rst_n)
        if (!rst_n)
            shift <= '0;
        else if (!sen)
            shift <= {shift[6:0], sdi};

    assign sdo = shift[7];

    // The shift register keeps the word written last, so it is the read-back of the control
    // register and only the two enables need flip-flops of their own. They are loaded decoded,
    // so that a write never glitches a test switch.
    assign unlocked = shift[7:4] == KEY;

    always_ff @(posedge sen or negedge rst_n)
        if (!rst_n) begin
            tone_en <= 1'b0;
            det_en  <= 1'b0;
        end else begin
            tone_en <= unlocked & shift[1];
            det_en  <= unlocked & shift[0];
        end

endmodule
