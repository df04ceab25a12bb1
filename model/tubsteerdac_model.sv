// tubsteerdac real-number model
`timescale 1ps / 1fs

module tubsteerdac_model (
    input  wire       clk,
    input  wire       rst_n,
    input  wire [7:0] d,
    output real       outp,
    output real       outn,
    output real       average_p,
    output real       average_n
);

    localparam int CELLS = 12;
    localparam int DIRECT = 7;

    // data bit of each unit cell, bit 1 (D7) first
    function automatic int bit_of_cell(input int unit);
        case (unit)
            0, 1, 2, 3: return 7;
            4, 5: return 6;
            default: return 11 - unit;
        endcase
    endfunction

    // unit current and its scale at the output (the ladder cells 1/2 to 1/32)
    real weight [CELLS];
    // output conductance of a unit on OUTP or OUTN
    real conductance;
    // each output network and its supply
    real resistance_p, resistance_n, vdda;
    // switching delay and time constant of each cell, turning to OUTN (on) and back (off)
    real delay_on [CELLS], tau_on [CELLS], delay_off [CELLS], tau_off [CELLS];
    // evaluation step in ps
    real step;

    // share of each cell's current on OUTN, and its trajectory
    real share [CELLS];
    real start_share [CELLS], target [CELLS], start_time [CELLS], tau [CELLS];
    real pending_time [CELLS], pending_tau [CELLS], pending_target [CELLS];
    // integral of each share since the last falling edge, up to the time mark
    real integral [CELLS], mark [CELLS];
    real last_update;
    // shares that the networks are solved for
    real level [CELLS];

    logic [7:0] code;
    logic [7:0] latched;

    // front end ahead of the latches
    dac_frontend frontend (.clk(clk), .rst_n(rst_n), .d(d), .q(code));

    // set the nominal parameters, then read any given on the command line
    initial begin
        string path;
        for (int k = 0; k < CELLS; k++) begin
            weight[k] = k < DIRECT ? 121.6e-6 : 121.6e-6 / real'(2 ** (k - DIRECT + 1));
            delay_on[k] = 450.0;
            tau_on[k] = 450.0;
            delay_off[k] = 450.0;
            tau_off[k] = 450.0;
        end
        conductance = 1.0e-6;
        resistance_p = 400.0;
        resistance_n = 400.0;
        vdda = 1.8;
        step = 50.0;
        if ($value$plusargs("parameters=%s", path)) read_parameters(path);
        if ($value$plusargs("step_ps=%f", step)) $display("model: outputs solved every %0.f ps", step);

        // start at the reset code, as the analog latches' start state in the benches
        latched = 8'h80;
        for (int k = 0; k < CELLS; k++) begin
            share[k] = latched[bit_of_cell(k)];
            start_share[k] = share[k];
            target[k] = share[k];
            start_time[k] = 0.0;
            tau[k] = 1.0;
            pending_time[k] = -1.0;
            integral[k] = 0.0;
            mark[k] = 0.0;
        end
        last_update = 0.0;
        evaluate_outputs();
        average_p = outp;
        average_n = outn;
    end

    // read "name value" lines, with per-cell names ending in the cell's number
    task automatic read_parameters(input string path);
        int file, count, unit;
        string name, stem;
        real value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model: cannot open parameter file %s", path);
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %f\n", name, value);
            if (count != 2) $fatal(1, "model: unparsed line in %s", path);
            if (name == "conductance") conductance = value;
            else if (name == "resistance_p") resistance_p = value;
            else if (name == "resistance_n") resistance_n = value;
            else if (name == "vdda") vdda = value;
            else if (name == "step_ps") step = value;
            else begin
                unit = parameter_cell(name);
                stem = parameter_stem(name);
                if (unit < 0 || unit >= CELLS) $fatal(1, "model: unknown parameter %s", name);
                if (stem == "weight") weight[unit] = value;
                else if (stem == "delay_on") delay_on[unit] = value;
                else if (stem == "tau_on") tau_on[unit] = value;
                else if (stem == "delay_off") delay_off[unit] = value;
                else if (stem == "tau_off") tau_off[unit] = value;
                else $fatal(1, "model: unknown parameter %s", name);
            end
        end
        $fclose(file);
    endtask

    // split "tau_on7" into "tau_on" and 7
    function automatic int digits_from(input string name);
        int last;
        last = name.len() - 1;
        while (last >= 0 && name[last] >= "0" && name[last] <= "9") last--;
        return last + 1;
    endfunction

    function automatic string parameter_stem(input string name);
        return name.substr(0, digits_from(name) - 1);
    endfunction

    function automatic int parameter_cell(input string name);
        string digits;
        if (digits_from(name) >= name.len()) return -1;
        digits = name.substr(digits_from(name), name.len() - 1);
        return digits.atoi();
    endfunction

    // close the period's averages, then latch the code and start each changed cell
    always @(negedge clk) begin
        real now;
        now = $realtime;
        for (int k = 0; k < CELLS; k++) begin
            advance(k, now);
            integral[k] += segment_integral(k, mark[k], now);
            level[k] = now > last_update ? integral[k] / (now - last_update) : share[k];
            integral[k] = 0.0;
            mark[k] = now;
        end
        // The networks are solved once, on each share's exact average. Their conductance
        // term is below 0.5 %, so this differs from the average of the solved output only
        // in the second order.
        solve_networks(average_p, average_n);
        last_update = now;

        latched = code;
        for (int k = 0; k < CELLS; k++) begin
            if (real'(latched[bit_of_cell(k)]) != target[k]) begin
                pending_target[k] = latched[bit_of_cell(k)];
                if (pending_target[k] > 0.5) begin
                    pending_time[k] = now + delay_on[k];
                    pending_tau[k] = tau_on[k];
                end else begin
                    pending_time[k] = now + delay_off[k];
                    pending_tau[k] = tau_off[k];
                end
            end
        end
    end

    // follow every cell's exponential and solve both output networks
    always #(step) evaluate_outputs();

    task automatic evaluate_outputs();
        real now;
        now = $realtime;
        for (int k = 0; k < CELLS; k++) begin
            advance(k, now);
            share[k] = trajectory(k, now);
            level[k] = share[k];
        end
        solve_networks(outp, outn);
    endtask

    // start a cell's pending move once its delay has passed, keeping the integral of the old one
    task automatic advance(input int k, input real now);
        if (pending_time[k] >= 0.0 && now >= pending_time[k]) begin
            integral[k] += segment_integral(k, mark[k], pending_time[k]);
            mark[k] = pending_time[k];
            start_share[k] = trajectory(k, pending_time[k]);
            start_time[k] = pending_time[k];
            target[k] = pending_target[k];
            tau[k] = pending_tau[k];
            pending_time[k] = -1.0;
        end
    endtask

    // solve both networks for the shares on OUTN, each direct unit loading its network
    task automatic solve_networks(output real p, output real n);
        real current_p, current_n, on_n;
        current_p = 0.0;
        current_n = 0.0;
        on_n = 0.0;
        for (int k = 0; k < CELLS; k++) begin
            current_n += weight[k] * level[k];
            current_p += weight[k] * (1.0 - level[k]);
            if (k < DIRECT) on_n += level[k];
        end
        n = vdda - resistance_n * current_n / (1.0 + resistance_n * conductance * on_n);
        p = vdda - resistance_p * current_p
            / (1.0 + resistance_p * conductance * (real'(DIRECT) - on_n));
    endtask

    function automatic real trajectory(input int k, input real at);
        if (at <= start_time[k]) return start_share[k];
        return target[k] + (start_share[k] - target[k]) * $exp(-(at - start_time[k]) / tau[k]);
    endfunction

    // integrate the present trajectory of a cell from one time to another
    // The share holds its start value up to the start of the move, then follows the exponential.
    function automatic real segment_integral(input int k, input real from, input real to);
        real moving;
        if (to <= from) return 0.0;
        if (to <= start_time[k]) return start_share[k] * (to - from);
        moving = from > start_time[k] ? from : start_time[k];
        return start_share[k] * (moving - from) + target[k] * (to - moving)
            + (start_share[k] - target[k]) * tau[k]
            * ($exp(-(moving - start_time[k]) / tau[k]) - $exp(-(to - start_time[k]) / tau[k]));
    endfunction

endmodule
