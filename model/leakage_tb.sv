`timescale 1ns / 1ps

module leakage_tb;

    logic        clk = 1'b0;
    logic        sleep = 1'b0;
    logic        rst_n = 1'b1;
    wire  [15:0] dout;
    wire         ready;
    real         i_vdd;

    fag9t_model dut (
        .CLK(clk), .EN(1'b0), .WE(1'b0), .A(4'd0), .DIN(16'h0000), .DOUT(dout),
        .SLEEP(sleep), .RST_N(rst_n), .READY(ready), .I_VDD(i_vdd)
    );

    always #5 clk = ~clk;

    wire holding = dut.pch_hold === 1'b1 && dut.vs_hold === 1'b1 && dut.vr_hold === 1'b1;

    initial begin
        #100 $fatal(1, "the holds are not all asserted 100 ns after reset");
    end

    initial begin
        #0.6 rst_n = 1'b0;
        #0.9 rst_n = 1'b1;
        #1;
        if (ready !== 1'b1 || dut.pch_hold !== 1'b0)
            $fatal(1, "the controller is not ready and released after reset");

        sleep = 1'b1;
        wait (ready === 1'b0 && holding);

        // a falling edge later, so that a late hold or a stray access would show
        #10;
        if (ready !== 1'b0 || !holding) $fatal(1, "standby did not hold for a cycle");
        if (dut.errors != 0) $fatal(1, "the model reported %0d errors", dut.errors);
        if (!(i_vdd > 0.0 && i_vdd < 1.0)) $fatal(1, "I_VDD in standby is %g A", i_vdd);

        $display("i_vdd_ua = %.6e", i_vdd * 1.0e6);
        $finish;
    end

endmodule
