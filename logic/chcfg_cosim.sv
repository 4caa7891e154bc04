`timescale 1ns / 1ps

// one vector each way, so that d_cosim sees the ports in a fixed order; the first node of
// each vector in the deck is its highest bit
module chcfg_cosim (
    input  logic [4:0] pins_in,
    output logic [8:0] pins_out
);

    // ngspice's operating point sees every bridge output low, before Icarus has run. The
    // bits that reset high therefore leave inverted and their bridges invert them back, so
    // the channel starts at the reset codes.
    localparam logic [8:0] RESET_HIGH = {1'b0, 4'd8, 3'd3, 1'b0};

    logic       sdo, cal_inj;
    logic [3:0] trim;
    logic [2:0] tau;

    chcfg channel (
        .SCLK(pins_in[4]),
        .SDI(pins_in[3]),
        .LOAD(pins_in[2]),
        .RST_N(pins_in[1]),
        .CAL(pins_in[0]),
        .SDO(sdo),
        .TRIM(trim),
        .TAU(tau),
        .CAL_INJ(cal_inj)
    );

    assign pins_out = {sdo, trim, tau, cal_inj} ^ RESET_HIGH;

endmodule
