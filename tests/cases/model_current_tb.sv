`timescale 1ns / 1ps

module model_current_tb;

    logic        clk = 1'b0;
    logic        en = 1'b0;
    logic        we = 1'b0;
    logic [15:0] din = 16'h5a5a;
    logic        rst_n = 1'b1;
    wire  [15:0] dout;
    wire         ready;
    real         i_vdd;

    fag9t_model dut (
        .CLK(clk), .EN(en), .WE(we), .A(4'd3), .DIN(din), .DOUT(dout),
        .SLEEP(1'b0), .RST_N(rst_n), .READY(ready), .I_VDD(i_vdd)
    );

    always #5 clk = ~clk;

    realtime settled = 0;
    always @(i_vdd) settled = $realtime;

    // a write at 5 ns, a read at 15 ns, idle from then on
    initial begin
        #0.6 rst_n = 1'b0;
        #0.9 rst_n = 1'b1;
        #0.5 $display("idle_na = %0.4f", i_vdd * 1.0e9);
        en = 1'b1;
        we = 1'b1;
        #4.5 $display("write_ua = %0.4f", i_vdd * 1.0e6);
        #4.5 $display("write_window_ns = %0.4f", settled - 5.0);
        we = 1'b0;
        #6 $display("read_ua = %0.4f", i_vdd * 1.0e6);
        en = 1'b0;
        #8 $display("read_window_ns = %0.4f", settled - 15.0);
        $display("dout = %h", dout);
        $finish;
    end

endmodule
