`timescale 1ns / 1ps

module chcfg (
    input  logic       SCLK,
    input  logic       SDI,
    input  logic       LOAD,
    input  logic       RST_N,
    input  logic       CAL,
    output logic       SDO,
    output logic [3:0] TRIM,
    output logic [2:0] TAU,
    output logic       CAL_INJ
);

    // word bits 7 to 0 are cal_en, tau[2:0], trim[3:0], and bit 7 is shifted in first
    localparam logic [7:0] RESET_WORD = {1'b0, 3'd3, 4'd8};

    logic [7:0] shift;
    logic [7:0] held;
    logic       cal_en;
    logic       cal_gate;

    // shift register, frozen during a load cycle
    always_ff @(posedge SCLK or negedge RST_N)
        if (!RST_N)
            shift <= RESET_WORD;
        else if (!LOAD)
            shift <= {shift[6:0], SDI};

    // held register
    always_ff @(posedge SCLK or negedge RST_N)
        if (!RST_N)
            held <= RESET_WORD;
        else if (LOAD)
            held <= shift;

    // cal_en passes to the gate only while CAL is low, so a load during a strobe neither
    // starts nor cuts an injection; the held value takes effect once CAL has fallen
    always_latch
        if (!CAL || !RST_N)
            cal_gate = cal_en;

    assign cal_en = held[7];
    assign SDO = shift[7];
    assign TRIM = held[3:0];
    assign TAU = held[6:4];
    assign CAL_INJ = CAL & cal_gate;

endmodule
