`timescale 1ns / 1ps

module fag9t_reset_tb;

    logic clk = 1'b0;
    logic sleep = 1'b0;

    // one reset held low from time zero, one pulsed before the first clock edge
    logic rst_n_held = 1'b0;
    logic rst_n_pulsed = 1'b1;

    wire [15:0] dout_held, dout_pulsed;
    wire        ready_held, ready_pulsed;
    real        i_vdd_held, i_vdd_pulsed;

    fag9t_model held (
        .CLK(clk), .EN(1'b0), .WE(1'b0), .A(4'd0), .DIN(16'h0000), .DOUT(dout_held),
        .SLEEP(sleep), .RST_N(rst_n_held), .READY(ready_held), .I_VDD(i_vdd_held)
    );

    fag9t_model pulsed (
        .CLK(clk), .EN(1'b0), .WE(1'b0), .A(4'd0), .DIN(16'h0000), .DOUT(dout_pulsed),
        .SLEEP(sleep), .RST_N(rst_n_pulsed), .READY(ready_pulsed), .I_VDD(i_vdd_pulsed)
    );

    always #5 clk = ~clk;

    int unknown_outputs = 0;
    int samples = 0;

    task automatic known(input string moment, input string name, input logic value);
        samples++;
        if (value !== 1'b0 && value !== 1'b1) begin
            unknown_outputs++;
            $error("%s: %s is %b", moment, name, value);
        end
    endtask

    task automatic check_held(input string moment);
        known(moment, "READY of the model with a held reset", ready_held);
        known(moment, "READY of its controller", held.controller.READY);
        known(moment, "PCH_HOLD of its controller", held.controller.PCH_HOLD);
        known(moment, "VS_HOLD of its controller", held.controller.VS_HOLD);
        known(moment, "VR_HOLD of its controller", held.controller.VR_HOLD);
        if (i_vdd_held != i_vdd_held) begin
            unknown_outputs++;
            $error("%s: I_VDD of the model with a held reset is not a number", moment);
        end
    endtask

    task automatic check_pulsed(input string moment);
        known(moment, "READY of the model with a pulsed reset", ready_pulsed);
        known(moment, "READY of its controller", pulsed.controller.READY);
        known(moment, "PCH_HOLD of its controller", pulsed.controller.PCH_HOLD);
        known(moment, "VS_HOLD of its controller", pulsed.controller.VS_HOLD);
        known(moment, "VR_HOLD of its controller", pulsed.controller.VR_HOLD);
        if (i_vdd_pulsed != i_vdd_pulsed) begin
            unknown_outputs++;
            $error("%s: I_VDD of the model with a pulsed reset is not a number", moment);
        end
    endtask

    // a reset held from time zero gives no edge, so it acts at the first falling clock edge
    bit held_checked = 0;
    bit pulsed_checked = 0;

    always @(clk) begin
        #0.1;
        if (held_checked) check_held(clk ? "after a rising edge" : "after a falling edge");
        if (pulsed_checked) check_pulsed(clk ? "after a rising edge" : "after a falling edge");
    end

    initial begin
        #0.6 rst_n_pulsed = 1'b0;
        #0.4 check_pulsed("in a reset pulse before the first clock edge");
        pulsed_checked = 1;
        #0.5 rst_n_pulsed = 1'b1;
        #0.1 check_pulsed("after the reset pulse");

        #8.45 held_checked = 1;
        #2 rst_n_held = 1'b1;

        // standby, then a short reset and a long one with SLEEP still high
        #10 sleep = 1'b1;
        #30 rst_n_held = 1'b0;
        rst_n_pulsed = 1'b0;
        #0.1 check_held("in a reset in standby");
        check_pulsed("in a reset in standby");
        #0.9 rst_n_held = 1'b1;
        rst_n_pulsed = 1'b1;
        #10 rst_n_held = 1'b0;
        rst_n_pulsed = 1'b0;
        #25 rst_n_held = 1'b1;
        rst_n_pulsed = 1'b1;
        #10 sleep = 1'b0;
        #30;

        $display("reset_samples = %0d", samples);
        $display("reset_unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
