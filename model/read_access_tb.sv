`timescale 1ns / 1ps

module read_access_tb;

    logic        clk = 1'b0;
    logic        en = 1'b0;
    logic        we = 1'b0;
    logic [3:0]  address = '0;
    logic [15:0] din = '0;
    logic        sleep = 1'b0;
    logic        rst_n = 1'b1;
    wire  [15:0] dout;
    wire         ready;
    real         i_vdd;

    fag9t_model dut (
        .CLK(clk), .EN(en), .WE(we), .A(address), .DIN(din), .DOUT(dout),
        .SLEEP(sleep), .RST_N(rst_n), .READY(ready), .I_VDD(i_vdd)
    );

    // 100 MHz, rising edges at 5, 15, 25 ns
    always #5 clk = ~clk;

    realtime last_change = 0;
    always @(dout) last_change = $realtime;

    // inputs change 4 ns ahead of their edge, as in the transistor benches
    task automatic present(input logic write, input logic [3:0] row, input logic [15:0] word);
        en = 1'b1;
        we = write;
        address = row;
        din = word;
        #10;
    endtask

    // time from the edge to the last DOUT bit, taken just before the next edge
    task automatic expect_word(input realtime edge_time, input logic [15:0] word, output real access);
        if (dout !== word)
            $fatal(1, "the read at %0.1f ns gave %h, expected %h", edge_time, dout, word);
        if (last_change <= edge_time)
            $fatal(1, "DOUT did not change in the read at %0.1f ns", edge_time);
        access = last_change - edge_time;
    endtask

    initial begin
        #0.6 rst_n = 1'b0;
        #0.9 rst_n = 1'b1;
    end

    initial begin
        #1;
        present(1'b1, 4'd0, 16'h34c3);
        present(1'b1, 4'd15, 16'hcb3c);
        present(1'b0, 4'd0, 16'h0000);
        present(1'b0, 4'd15, 16'h0000);
        en = 1'b0;
    end

    real first, second;

    initial begin
        #34.9 expect_word(25.0, 16'h34c3, first);
        #10   expect_word(35.0, 16'hcb3c, second);

        if (dut.errors != 0) $fatal(1, "the model reported %0d errors", dut.errors);
        $display("model_access_ns = %.4f", first > second ? first : second);
        $display("model_split_mv = %.2f", dut.split_mv);
        $finish;
    end

endmodule
