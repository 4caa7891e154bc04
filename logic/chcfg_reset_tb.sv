`timescale 1ns / 1ps

module chcfg_reset_tb;

    logic       sclk, sdi, load, rst_n, cal;
    logic       sdo, cal_inj;
    logic [3:0] trim;
    logic [2:0] tau;
    int         unknown = 0;

    chcfg dut (.SCLK(sclk), .SDI(sdi), .LOAD(load), .RST_N(rst_n), .CAL(cal),
               .SDO(sdo), .TRIM(trim), .TAU(tau), .CAL_INJ(cal_inj));

    task automatic sample(input string when);
        logic [9:0] outputs;
        outputs = {sdo, cal_inj, tau, trim};
        foreach (outputs[index])
            if ($isunknown(outputs[index])) begin
                unknown++;
                $display("unknown output bit %0d %s: sdo, cal_inj, tau, trim = %b", index, when,
                         outputs);
            end
    endtask

    initial begin
        // power-up: every input unknown, then reset alone asserted
        #20 rst_n = 0;
        #20 sample("in reset, inputs unknown");

        // strobes and clocks during reset change nothing
        cal = 1;
        #5 sample("in reset, CAL high");
        cal = 0;
        sclk = 0;
        sdi = 1;
        load = 1;
        #5 sclk = 1;
        #5 sample("in reset, clocked");
        sclk = 0;
        load = 0;

        // release with the clock stopped
        #20 rst_n = 1;
        #20 sample("after release");
        cal = 1;
        #5 sample("after release, CAL high");
        cal = 0;

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
