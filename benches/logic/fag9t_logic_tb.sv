`timescale 1ns / 1ps

module fag9t_logic_tb;

    localparam real PERIOD      = 10.0;
    localparam real FIRST_EDGE  = 5.0;
    localparam real DRIVE_PHASE = 2.0;
    localparam real WAKE_LIMIT  = 20.0;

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

    wire pch_hold = dut.pch_hold;
    wire vs_hold  = dut.vs_hold;
    wire vr_hold  = dut.vr_hold;
    wire any_hold = pch_hold | vs_hold | vr_hold;

    always #(PERIOD / 2) clk = ~clk;

    int failures = 0;

    task automatic fail(input string message);
        failures++;
        $error("%0.2f ns: %s", $realtime, message);
    endtask

    // scoreboard of the accesses that READY lets in
    logic [15:0] expected [16];
    logic [15:0] shown = 'x;
    logic        read_taken = 1'b0;
    realtime     read_edge = 0;

    always @(posedge clk) begin
        read_taken = 1'b0;
        if (ready === 1'b1 && any_hold !== 1'b0)
            fail("READY is high at a rising edge while a hold is on");
        if (en === 1'b1 && ready === 1'b1) begin
            if (we) begin
                expected[address] = din;
            end else begin
                shown = expected[address];
                read_taken = 1'b1;
                read_edge = $realtime;
            end
        end
        #(PERIOD - 0.1);
        if (dout !== shown)
            fail($sformatf("DOUT is %h where %h is expected", dout, shown));
    end

    // controller outputs against the SLEEP samples of the falling edges
    logic    sample_before = 1'b0;
    logic    want_ready = 1'b1;
    logic    want_hold = 1'b0;
    realtime last_fall = -1.0;
    realtime reset_edge = -1.0;

    task automatic check_controller(input string moment);
        if (ready !== want_ready || pch_hold !== want_hold || vs_hold !== want_hold || vr_hold !== want_hold)
            fail($sformatf("after %s READY is %b and the holds %b%b%b, expected READY %b and holds %b",
                           moment, ready, pch_hold, vs_hold, vr_hold, want_ready, want_hold));
    endtask

    always @(negedge rst_n) begin
        reset_edge = $realtime;
        sample_before = 1'b0;
        want_ready = 1'b1;
        want_hold = 1'b0;
        #0.1 check_controller("a reset");
    end

    always @(negedge clk) begin
        last_fall = $realtime;
        if (rst_n !== 1'b1) begin
            sample_before = 1'b0;
            want_ready = 1'b1;
            want_hold = 1'b0;
        end else begin
            want_ready = !sleep;
            want_hold = sleep && sample_before;
            sample_before = sleep;
        end
        #0.1 check_controller("a falling edge");
    end

    always @(ready, pch_hold, vs_hold, vr_hold)
        if ($realtime != last_fall && $realtime != reset_edge)
            fail("the controller outputs moved away from a falling edge or a reset");

    always @(posedge any_hold)
        if (dut.busy === 1'b1)
            fail("a hold came on while an access was running");

    realtime last_dout_change = 0;
    always @(dout) last_dout_change = $realtime;

    // host, whose inputs change 2 ns after each rising edge
    task automatic cycle(input logic enable, input logic write, input logic [3:0] row, input logic [15:0] word);
        en = enable;
        we = write;
        address = row;
        din = word;
        @(posedge clk);
        #(DRIVE_PHASE);
    endtask

    int seed = 1;
    int next_row = 1;

    // addresses 0 and 15 hold complementary words and are written only here, so that the first
    // read after a wake-up moves every DOUT bit
    task automatic fill();
        logic [15:0] probe;
        probe = $random(seed);
        cycle(1'b1, 1'b1, 4'd0, probe);
        cycle(1'b1, 1'b1, 4'd15, ~probe);
        for (int row = 1; row < 15; row++) cycle(1'b1, 1'b1, row[3:0], $random(seed));
    endtask

    task automatic busy_cycle();
        cycle(1'b1, 1'b1, next_row[3:0], $random(seed));
        next_row = next_row == 14 ? 1 : next_row + 1;
        cycle(1'b1, 1'b0, 4'd15, 16'h0000);
    endtask

    task automatic read_all();
        for (int row = 0; row < 16; row++) begin
            cycle(1'b1, 1'b0, row[3:0], 16'h0000);
            if (!read_taken) fail($sformatf("the read of address %0d was refused while awake", row));
        end
    endtask

    task automatic refused_attempts(input int cycles);
        repeat (cycles) begin
            cycle(1'b1, 1'b1, 4'd0, $random(seed));
            cycle(1'b1, 1'b1, 4'd15, $random(seed));
            cycle(1'b1, 1'b0, 4'd7, 16'h0000);
        end
    endtask

    // SLEEP moves at the given time after a rising edge, within the next period
    realtime sleep_change = 0;

    task automatic move_sleep(input logic level, input real phase);
        real now_phase;
        real delay;
        now_phase = $realtime - FIRST_EDGE - PERIOD * $floor(($realtime - FIRST_EDGE) / PERIOD);
        delay = phase - now_phase;
        if (delay <= 0.0) delay = delay + PERIOD;
        sleep_change = $realtime + delay;
        sleep <= #(delay) level;
    endtask

    real worst_wake = 0.0;
    real worst_wake_phase = 0.0;
    int  wakeups = 0;

    // reads of address 0 from the SLEEP fall on, then every word
    task automatic wake(input real phase);
        bit      taken;
        realtime edge_time;
        real     wake_time;

        move_sleep(1'b0, phase);
        taken = 0;
        for (int n = 0; n < 5 && !taken; n++) begin
            cycle(1'b1, 1'b0, 4'd0, 16'h0000);
            if (read_taken) begin
                taken = 1;
                edge_time = read_edge;
            end
        end

        if (!taken) begin
            fail($sformatf("no read was taken within 5 cycles of SLEEP falling at phase %0.2f ns", phase));
        end else if (edge_time < sleep_change) begin
            fail("a read was taken in standby");
        end else begin
            #(PERIOD - 0.1 - DRIVE_PHASE);
            wake_time = last_dout_change - sleep_change;
            if (last_dout_change <= edge_time)
                fail("DOUT did not move in the first read after wake-up");
            else if (wake_time > WAKE_LIMIT)
                fail($sformatf("wake-up took %0.3f ns with SLEEP falling at phase %0.2f ns", wake_time, phase));
            if (wake_time > worst_wake) begin
                worst_wake = wake_time;
                worst_wake_phase = phase;
            end
            wakeups++;
            #(0.1 + DRIVE_PHASE);
        end

        read_all();
    endtask

    // entry with accesses in every cycle, some refused attempts in standby, wake-up
    task automatic sleep_cycle(input real phase_in, input real phase_out, input int stay);
        cycle(1'b1, 1'b0, 4'd15, 16'h0000);
        move_sleep(1'b1, phase_in);
        repeat (3) busy_cycle();
        if (ready !== 1'b0 || pch_hold !== 1'b1)
            fail($sformatf("not in standby 6 cycles after SLEEP rose at phase %0.2f ns", phase_in));
        refused_attempts(stay);
        wake(phase_out);
    endtask

    // one SLEEP level a cycle, set together with the access of that cycle
    task automatic sleep_pattern(input string levels);
        cycle(1'b1, 1'b0, 4'd15, 16'h0000);
        for (int i = 0; i < levels.len(); i++) begin
            sleep = levels[i] == "1";
            cycle(1'b1, 1'b1, next_row[3:0], $random(seed));
            next_row = next_row == 14 ? 1 : next_row + 1;
        end
        sleep = 1'b0;
        repeat (2) busy_cycle();
        read_all();
    endtask

    task automatic reset_in_standby(input real phase, input real width, input real phase_out);
        real delay;
        cycle(1'b1, 1'b0, 4'd15, 16'h0000);
        sleep = 1'b1;
        repeat (2) busy_cycle();
        delay = phase - DRIVE_PHASE;
        if (delay <= 0.0) delay = delay + PERIOD;
        rst_n <= #(delay) 1'b0;
        rst_n <= #(delay + width) 1'b1;
        repeat (3) busy_cycle();
        refused_attempts(2);
        wake(phase_out);
    endtask

    task automatic reset_awake(input real phase);
        rst_n <= #(phase - DRIVE_PHASE + PERIOD) 1'b0;
        rst_n <= #(phase - DRIVE_PHASE + PERIOD + 1.0) 1'b1;
        repeat (3) busy_cycle();
        read_all();
    endtask

    int sleep_cycles = 0;

    initial begin
        #0.6 rst_n = 1'b0;
        #0.9 rst_n = 1'b1;
        #(FIRST_EDGE + DRIVE_PHASE - 1.5);

        fill();
        read_all();

        // SLEEP edges stepped across a whole period, with an access in every cycle
        for (int i = 0; i < 20; i++)
            for (int j = 0; j < 20; j++) begin
                sleep_cycle(0.25 + 0.5 * i, 0.25 + 0.5 * j, 1);
                sleep_cycles++;
            end

        // long standby
        sleep_cycle(2.5, 7.5, 700);
        sleep_cycles++;

        // back-to-back requests, SLEEP set together with the access of each cycle
        sleep_pattern("1101");
        sleep_pattern("11011");
        sleep_pattern("1010101");
        sleep_pattern("11101110111");
        sleep_pattern("100110010");

        // a pulse between two falling edges is never sampled
        cycle(1'b1, 1'b0, 4'd15, 16'h0000);
        sleep <= #(FIRST_EDGE - DRIVE_PHASE + 0.5) 1'b1;
        sleep <= #(FIRST_EDGE - DRIVE_PHASE + 9.5) 1'b0;
        repeat (3) busy_cycle();
        read_all();

        // reset in standby, short and across several edges
        reset_in_standby(1.0, 1.0, 3.0);
        sleep_cycles++;
        reset_in_standby(6.5, 1.0, 8.0);
        sleep_cycles++;
        reset_in_standby(3.0, 25.0, 5.5);
        sleep_cycles++;

        // reset with an access running
        reset_awake(1.0);
        reset_awake(4.5);

        if (wakeups != sleep_cycles)
            fail($sformatf("%0d wake-ups measured of %0d", wakeups, sleep_cycles));

        $display("wake_ns_max = %0.3f at a SLEEP fall %0.2f ns after a rising edge", worst_wake, worst_wake_phase);
        $display("wakeups = %0d", wakeups);
        $display("model_errors = %0d", dut.errors);
        $display("logic_failures = %0d", failures + dut.errors);
        $finish;
    end

endmodule
