`timescale 1ns / 1ps

module chcfg_tb;

    localparam real HALF = 25.0;

    logic       sclk = 0;
    logic       sdi = 0;
    logic       load = 0;
    logic       rst_n;
    logic       cal = 0;
    logic       sdo_first, sdo_second;
    logic [3:0] trim_first, trim_second;
    logic [2:0] tau_first, tau_second;
    logic       inj_first, inj_second;
    int         failures = 0;

    // two channels in a daisy chain
    chcfg first (.SCLK(sclk), .SDI(sdi), .LOAD(load), .RST_N(rst_n), .CAL(cal),
                 .SDO(sdo_first), .TRIM(trim_first), .TAU(tau_first), .CAL_INJ(inj_first));
    chcfg second (.SCLK(sclk), .SDI(sdo_first), .LOAD(load), .RST_N(rst_n), .CAL(cal),
                  .SDO(sdo_second), .TRIM(trim_second), .TAU(tau_second), .CAL_INJ(inj_second));

    function automatic logic [7:0] word(input logic cal_en, input logic [2:0] tau,
                                        input logic [3:0] trim);
        return {cal_en, tau, trim};
    endfunction

    task automatic check(input string what, input logic [31:0] seen, input logic [31:0] wanted);
        if (seen !== wanted) begin
            failures++;
            $display("FAIL %s: %0h, expected %0h", what, seen, wanted);
        end
    endtask

    // one SCLK period; inputs set between calls change a quarter period from either edge
    task automatic pulse;
        #(HALF / 2) sclk = 1;
        #HALF sclk = 0;
        #(HALF / 2);
    endtask

    task automatic shift_in(input logic [7:0] value);
        for (int bit_index = 7; bit_index >= 0; bit_index--) begin
            sdi = value[bit_index];
            pulse();
        end
    endtask

    task automatic latch_word;
        load = 1;
        pulse();
        load = 0;
    endtask

    // the held register must follow on the rising edge, not half a period later
    task automatic latch_word_checked(input logic [6:0] expected);
        load = 1;
        #(HALF / 2) sclk = 1;
        #(HALF / 4);
        check("held right after the rising edge", {tau_first, trim_first}, expected);
        #(HALF * 3 / 4) sclk = 0;
        #(HALF / 2);
        load = 0;
    endtask

    task automatic reset;
        rst_n = 0;
        #10 rst_n = 1;
        #10;
    endtask

    logic [7:0] pattern;
    logic [7:0] seen;
    logic       injected;

    always @(posedge inj_first) injected = 1;

    initial begin
        reset();

        // reset values
        check("reset trim", trim_first, 8);
        check("reset tau", tau_first, 3);
        check("reset cal_inj", inj_first, 0);
        check("reset sdo", sdo_first, 0);

        // every gain code at every tau code
        for (int tau = 0; tau < 8; tau++)
            for (int trim = 0; trim < 16; trim++) begin
                pattern = {1'b0, tau_first, trim_first};
                shift_in(word(trim[0], tau[2:0], trim[3:0]));
                check("held until the load", {1'b0, tau_first, trim_first}, pattern);
                latch_word_checked({tau[2:0], trim[3:0]});
                check($sformatf("trim at code %0d", trim), trim_first, trim);
                check($sformatf("tau at code %0d", tau), tau_first, tau);
            end

        // shifting alone leaves the held register
        shift_in(word(0, 3'd5, 4'd2));
        latch_word();
        shift_in(word(1, 3'd6, 4'd9));
        check("held through shifting, trim", trim_first, 2);
        check("held through shifting, tau", tau_first, 5);
        pulse();
        check("held through a clock, tau", tau_first, 5);

        // SDO gives the word back, bit 7 first, 8 clocks later
        reset();
        pattern = 8'b1011_0010;
        shift_in(pattern);
        for (int bit_index = 7; bit_index >= 0; bit_index--) begin
            seen[bit_index] = sdo_first;
            sdi = 0;
            pulse();
        end
        check("sdo returns the word", seen, pattern);

        // LOAD freezes the shift register for its own clock
        reset();
        shift_in(word(0, 3'd1, 4'd4));
        sdi = 1;
        latch_word();
        check("load cycle, trim", trim_first, 4);
        shift_in(8'h00);
        latch_word();
        check("no bit taken in the load cycle", trim_first, 0);

        // daisy chain: the second channel's word goes first
        reset();
        shift_in(word(1, 3'd2, 4'd13));
        shift_in(word(0, 3'd6, 4'd1));
        latch_word();
        check("chain first trim", trim_first, 1);
        check("chain first tau", tau_first, 6);
        check("chain second trim", trim_second, 13);
        check("chain second tau", tau_second, 2);

        // CAL passes only with cal_en set
        reset();
        shift_in(word(1, 3'd3, 4'd8));
        shift_in(word(0, 3'd3, 4'd8));
        latch_word();
        cal = 1;
        #5;
        check("cal with cal_en", inj_second, 1);
        check("cal without cal_en", inj_first, 0);
        cal = 0;
        #5;
        check("cal low, cal_en set", inj_second, 0);

        // loading cal_en while CAL is high injects nothing
        reset();
        injected = 0;
        cal = 1;
        shift_in(word(1, 3'd3, 4'd8));
        latch_word();
        #5;
        check("cal_en loaded during CAL, no injection", inj_first, 0);
        check("cal_en loaded during CAL, no edge", injected, 0);
        cal = 0;
        #5;
        cal = 1;
        #5;
        check("cal_en in force from the next strobe", inj_first, 1);

        // clearing cal_en while CAL is high does not cut the strobe
        shift_in(word(0, 3'd3, 4'd8));
        latch_word();
        #5;
        check("cal_en cleared during CAL, strobe kept", inj_first, 1);
        cal = 0;
        #5;
        cal = 1;
        #5;
        check("cal_en cleared from the next strobe", inj_first, 0);
        cal = 0;

        // reset clears both registers
        shift_in(word(1, 3'd7, 4'd15));
        latch_word();
        shift_in(word(1, 3'd7, 4'd15));
        rst_n = 0;
        #5;
        check("reset held trim", trim_first, 8);
        check("reset held tau", tau_first, 3);
        check("reset sdo", sdo_first, 0);
        cal = 1;
        #5;
        check("reset cal_inj", inj_first, 0);
        cal = 0;
        rst_n = 1;
        #10;
        for (int bit_index = 7; bit_index >= 0; bit_index--) begin
            seen[bit_index] = sdo_first;
            pulse();
        end
        check("reset shift register", seen, word(0, 3'd3, 4'd8));

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
