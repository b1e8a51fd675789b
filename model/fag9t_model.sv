`timescale 1ns / 1ps

module fag9t_model (
    input  wire         CLK,
    input  wire         EN,
    input  wire         WE,
    input  wire  [3:0]  A,
    input  wire  [15:0] DIN,
    output logic [15:0] DOUT,
    input  wire         SLEEP,
    input  wire         RST_N,
    output wire         READY,
    output real         I_VDD
);

    localparam real BOLTZMANN_EV = 8.617333262e-5;
    localparam real KELVIN       = 273.15;
    localparam int  COLUMNS      = 16;
    localparam int  CELLS        = 256;
    localparam int  PARAMETERS   = 20;

    // standby controller
    wire pch_hold, vs_hold, vr_hold;

    fag9t_standby controller (
        .CLK(CLK),
        .RST_N(RST_N),
        .SLEEP(SLEEP),
        .READY(READY),
        .PCH_HOLD(pch_hold),
        .VS_HOLD(vs_hold),
        .VR_HOLD(vr_hold)
    );

    // parameter file
    string names [PARAMETERS] = '{
        "vdd_v", "temp_c", "t_clk_start_ns", "t_stage_ns", "t_dip_ns", "t_rden_ns",
        "t_sae_ns", "t_wl_ns", "t_cell_write_ns", "i_read_ua", "c_bl_ff", "t_sense_ns",
        "v_sense_ref_mv", "tau_sense_ns", "t_out_ns", "split_min_mv", "i_cell_leak_na", "ea_ev",
        "vt_v", "alpha"
    };
    real values [PARAMETERS];
    bit  seen [PARAMETERS];

    function automatic int index_of(input string name);
        for (int i = 0; i < PARAMETERS; i++)
            if (names[i] == name) return i;
        return -1;
    endfunction

    function automatic real value_of(input string name);
        return values[index_of(name)];
    endfunction

    function automatic bit finite(input real value);
        return value == value && value < 1.0e300 && value > -1.0e300;
    endfunction

    task automatic load_parameters(input string path);
        int    file;
        int    line_number;
        int    fields;
        int    index;
        string line;
        string name;
        string extra;
        real   value;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "fag9t_model: cannot open the parameter file %s", path);

        line_number = 0;
        while ($fgets(line, file)) begin
            line_number++;
            while (line.len() > 0 && (line[line.len() - 1] == "\n" || line[line.len() - 1] == "\r"))
                line = line.substr(0, line.len() - 2);
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    line = line.substr(0, i - 1);
                    break;
                end
            fields = $sscanf(line, "%s %f %s", name, value, extra);
            if (fields <= 0) continue;
            if (fields != 2 || !finite(value))
                $fatal(1, "fag9t_model: %s line %0d is not 'name number': %s", path, line_number, line);
            index = index_of(name);
            if (index < 0)
                $fatal(1, "fag9t_model: %s line %0d names no parameter of the model: %s", path, line_number, name);
            if (seen[index])
                $fatal(1, "fag9t_model: %s line %0d gives %s a second time", path, line_number, name);
            values[index] = value;
            seen[index] = 1;
        end
        $fclose(file);

        for (int i = 0; i < PARAMETERS; i++)
            if (!seen[i]) $fatal(1, "fag9t_model: %s has no value for %s", path, names[i]);
    endtask

    function automatic real plusarg_real(input string name, input real fallback);
        string text;
        string extra;
        real   value;
        if (!$value$plusargs({name, "=%s"}, text)) return fallback;
        if ($sscanf(text, "%f %s", value, extra) != 1 || !finite(value))
            $fatal(1, "fag9t_model: +%s=%s is not a number", name, text);
        return value;
    endfunction

    // corner as measured
    real vdd, temp_c, vt, alpha;
    real i_read, c_bl, sense_ref, split_min, i_cell_leak, ea;

    // this run
    real supply, temperature;
    real delay_scale, current_scale;
    real clk_start, stage, dip, rden, sae, wl, cell_write, sense, tau, out;
    real read_current;

    // timer taps and events, ns from the rising edge
    real tap [1:8];
    real rl_rise, rl_fall, sae_rise, sae_fall;
    real split, decision, dout_valid, dout_unknown;
    real wl_rise, wl_fall, cell_flip;
    bit  read_ok, write_ok;

    // charges in fC, currents in A
    real read_swing, read_charge, write_charge, access_window;
    real leakage;
    real line_current = 0.0;

    // for the records
    real split_mv;
    int  errors = 0;
    bit  loaded = 0;

    assign I_VDD = leakage + line_current;

    initial begin
        string path;

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "fag9t_model: no parameter file, give +params=PATH");
        load_parameters(path);

        vdd         = value_of("vdd_v");
        temp_c      = value_of("temp_c");
        vt          = value_of("vt_v");
        alpha       = value_of("alpha");
        i_read      = value_of("i_read_ua");
        c_bl        = value_of("c_bl_ff");
        sense_ref   = value_of("v_sense_ref_mv") / 1000.0;
        split_min   = value_of("split_min_mv") / 1000.0;
        i_cell_leak = value_of("i_cell_leak_na") * 1.0e-9;
        ea          = value_of("ea_ev");

        supply      = plusarg_real("vdd_v", vdd);
        temperature = plusarg_real("temp_c", temp_c);

        if (vt < 0.0 || vt >= vdd || vt >= supply || alpha <= 0.0 || ea < 0.0)
            $fatal(1, "fag9t_model: vt_v %g, alpha %g or ea_ev %g is out of range at %g V", vt, alpha, ea, supply);
        if (temp_c <= -KELVIN || temperature <= -KELVIN)
            $fatal(1, "fag9t_model: temperature below absolute zero");
        for (int i = 0; i < PARAMETERS; i++)
            if (names[i] != "temp_c" && names[i] != "ea_ev" && names[i] != "vt_v" && values[i] <= 0.0)
                $fatal(1, "fag9t_model: %s must be positive, not %g", names[i], values[i]);

        // alpha-power law against the supply of the corner
        delay_scale   = (supply / (supply - vt) ** alpha) / (vdd / (vdd - vt) ** alpha);
        current_scale = ((supply - vt) / (vdd - vt)) ** alpha;

        clk_start    = value_of("t_clk_start_ns")   * delay_scale;
        stage        = value_of("t_stage_ns")       * delay_scale;
        // D1 to D5 is an RC stage sensed at a fixed fraction of the supply, so it has no supply term
        dip          = value_of("t_dip_ns");
        rden         = value_of("t_rden_ns")        * delay_scale;
        sae          = value_of("t_sae_ns")         * delay_scale;
        wl           = value_of("t_wl_ns")          * delay_scale;
        cell_write   = value_of("t_cell_write_ns")  * delay_scale;
        sense        = value_of("t_sense_ns")       * delay_scale;
        tau          = value_of("tau_sense_ns")     * delay_scale;
        out          = value_of("t_out_ns")         * delay_scale;
        read_current = i_read * current_scale;

        // timer taps
        for (int k = 1; k <= 4; k++) tap[k] = clk_start + k * stage;
        tap[5] = tap[1] + dip;
        for (int k = 6; k <= 8; k++) tap[k] = tap[5] + (k - 5) * stage;

        // read: RL from D1 to D4, SAE from D3 to D7
        rl_rise  = tap[1] + rden;
        rl_fall  = tap[4] + rden;
        sae_rise = tap[3] + sae;
        sae_fall = tap[7] + sae;

        // uA times ns over fF gives V
        split = read_current * (sae_rise - rl_rise) / c_bl;
        split_mv = split * 1000.0;

        // the StrongARM must decide while SAE is high, since SAE falling resets it
        read_ok = split >= split_min;
        if (read_ok) begin
            decision   = sense + tau * $ln(sense_ref / split);
            dout_valid = sae_rise + decision + out;
            read_ok    = sae_rise + decision < sae_fall;
        end
        dout_unknown = sae_rise + sense + out;

        // write: WL from D2 to D7
        wl_rise   = tap[2] + wl;
        wl_fall   = tap[7] + wl;
        cell_flip = wl_rise + cell_write;
        write_ok  = cell_flip < wl_fall;

        // a read lets one line of each column fall until RL falls, and precharge restores it
        read_swing  = read_current * (rl_fall - rl_rise) / c_bl;
        if (read_swing > supply) read_swing = supply;
        read_charge = COLUMNS * c_bl * read_swing;

        // a write pulls BL to VSS in the columns that write 0, half of them on average
        write_charge = COLUMNS * c_bl * supply / 2.0;

        // each access draws its charge evenly from the edge until the access flag clears at D8
        access_window = tap[8];

        // array leakage, Arrhenius in temperature and held at the supply of the corner
        leakage = CELLS * i_cell_leak
                  * $exp(-(ea / BOLTZMANN_EV) * (1.0 / (temperature + KELVIN) - 1.0 / (temp_c + KELVIN)));

        loaded = 1;
    end

    // array and output latch
    logic [15:0] memory [16];

    initial DOUT = 'x;

    task automatic spoil(input logic write, input logic [3:0] address);
        if (write !== 1'b0) begin
            if (^address === 1'bx)
                for (int row = 0; row < 16; row++) memory[row] = 'x;
            else
                memory[address] = 'x;
        end
        if (write !== 1'b1) DOUT = 'x;
    endtask

    // captured access
    logic        busy = 1'b0;
    logic        running = 1'b0;
    logic        write_cycle;
    logic [3:0]  row;
    logic [15:0] data;
    logic        read_held;
    logic        write_held;
    realtime     edge_time;
    event        start;

    // the holds cut RL, the dip of V_S and the precharge release
    wire read_blocked  = vr_hold | pch_hold;
    wire write_blocked = vs_hold | pch_hold;

    always @(read_blocked, write_blocked)
        if (busy) begin
            if (read_blocked !== 1'b0) read_held = 1'b1;
            if (write_blocked !== 1'b0) write_held = 1'b1;
        end

    // control registers
    always @(posedge CLK) begin
        logic take;

        if (!loaded) $fatal(1, "fag9t_model: clock edge before the parameters were read");
        take = EN & READY;

        // the address and data registers load at every edge, so any edge spoils a running access
        if (busy || running) begin
            errors++;
            $error("fag9t_model: the edge at %0.3f ns finds the access of %0.3f ns still running (D8 at %0.3f ns)",
                   $realtime, edge_time, edge_time + tap[8]);
            disable timed_access;
            running = 1'b0;
            spoil(write_cycle, row);
            if (take !== 1'b0) spoil(WE, A);
        end else if (take === 1'b1 && WE !== 1'bx && ^A !== 1'bx) begin
            edge_time   = $realtime;
            write_cycle = WE;
            row         = A;
            data        = DIN;
            read_held   = read_blocked !== 1'b0;
            write_held  = write_blocked !== 1'b0;
            -> start;
        end else if (take !== 1'b0) begin
            spoil(WE, A);
        end
    end

    // access flag, from the edge until D8
    always @(start) begin
        busy = 1'b1;
        line_current = (write_cycle ? write_charge : read_charge) / access_window * 1.0e-6;
        #(tap[8]);
        busy = 1'b0;
        line_current = 0.0;
    end

    always @(start) begin : timed_access
        running = 1'b1;
        if (write_cycle) begin
            if (write_ok) begin
                #(cell_flip);
                memory[row] = write_held ? 'x : data;
            end else begin
                #(wl_fall);
                memory[row] = 'x;
            end
        end else begin
            if (read_ok) begin
                #(dout_valid);
                DOUT = read_held ? 'x : memory[row];
            end else begin
                #(dout_unknown);
                DOUT = 'x;
            end
        end
        running = 1'b0;
    end

endmodule
