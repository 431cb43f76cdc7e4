`timescale 1ns/1ps
// Real-number model of the Abesin sine shaper, its two offset DACs, output stage, loads and comparator.

module abesin_model (
    input  real        vdd,    // V
    input  real        ib,     // A into IB
    input  real        iin,    // A from the input's source, which the model loads with its R and C
    output real        outp,   // A into OUTP, from the load
    output real        outn,   // A into OUTN
    input  logic [3:0] scale,
    input  logic [5:0] trim,
    input  logic [4:0] copy_trim,
    input  logic       copy_park,
    input  logic       clk,
    input  logic       cmp_en,
    output logic       cmp
);

    localparam int  POINTS = 64;    // most points of a table

    // tables over the input's operating points
    localparam int IN_CURRENT = 0;  // static Iin
    localparam int IN_VOLTAGE = 1;
    localparam int IN_CAP = 2;      // node capacitance
    localparam int LAG_D5 = 3;      // each branch's lag behind the input node
    localparam int LAG_D6 = 4;
    localparam int LAG_N1 = 5;
    localparam int LAG_N2 = 6;

    // branches and DAC sides
    localparam int D5 = 0;
    localparam int D6 = 1;
    localparam int N1 = 2;
    localparam int N2 = 3;

    // ---- PARAMETERS (design values; load() takes the block runs' values) ----

    // input node, and the source's R and C
    int  in_points = 3;
    real tab [0:6][0:POINTS-1];
    real source_r = 100e6;
    real source_c = 0.2e-12;

    // branch currents into D5, D6 and the copies N1, N2: cubics in the input's static
    // current at the stored scale code, and k at code 0 with each scale bit's step
    real branch [0:3][0:3];
    real scale_gain [0:4] = '{0.8, 0.2, 0.1, 0.05, 0.025};
    int  scale_stored = 8;

    // offset DAC into D5 and D6: code 0, each bit, and the half step while copy_park is high
    real dac_zero [0:1] = '{-315e-9, 315e-9};
    real dac_bit [0:1][0:5];
    real dac_search [0:1] = '{-5e-9, 5e-9};

    // core: ln(I1/I2) = ln c + n L + n3 L^3 with L = ln(I5/I6), on a tail of t0 + t2 L^2, its
    // lag, own DC of I5 and I6, copies' DC into N1 and N2
    real core_c = 1.0;
    real core_n = 2.0;
    real core_n3 = 0.0;
    real core_tail = 4e-6;
    real core_tail2 = 0.0;
    real core_i5 = 2e-6;
    real core_i6 = 2e-6;
    real core_lag = 10e-9;
    real core_lag2 = 0.0;   // the lag's rise with L^2
    real copy_dc_n1 = 1e-6;
    real copy_dc_n2 = 1e-6;

    // D5 and D6: the core's input at V0 + vd ln(I/I0), against the trim's output
    // capacitance and its conductance, a quadratic in the input's static current, at TRIM 0;
    // each set TRIM bit moves its DAC unit's capacitance and conductance between D5 and D6
    real core_vd [0:1] = '{0.19, 0.19};
    real trim_g [0:1][0:2];
    real trim_cap [0:1] = '{0.0, 0.0};
    real trim_g_bit [0:1][0:5];
    real trim_cap_bit [0:1][0:5];

    // copies' own offset at the output while in use, and the copy DAC's unit
    real copy_offset = 0.0;
    real copy_unit = 20e-9;

    // integration step; the lags and the input node stay stable at any step
    real step_ns = 0.5;

    // output stage, loads and comparator
    real out_lag = 20e-9;
    real load_r = 500e3;
    real cmp_offset = 0.0;  // V, added to V(OUTP) - V(OUTN)

    // ---- STATE ----
    real v_in;              // input node
    real i_static;          // Iin that would hold the node at v_in
    int  at_v, at_i;        // table segments of v_in and i_static
    real i_branch [0:3];
    real i_core [0:1];      // I5 and I6, into the core
    real i1, i2;            // core output pair
    real ip, in_;           // pins before the output pole
    real v_outp, v_outn;
    real dt;

    initial begin
        // a diode-like input, 70 mV for 2.4 uA, and the ideal scalers and DAC
        tab[IN_CURRENT][0] = -1.2e-6; tab[IN_VOLTAGE][0] = 0.55;
        tab[IN_CURRENT][1] = 0.0;     tab[IN_VOLTAGE][1] = 0.60;
        tab[IN_CURRENT][2] = 1.2e-6;  tab[IN_VOLTAGE][2] = 0.62;
        for (int k = 0; k < POINTS; k++) begin
            tab[IN_CAP][k] = 0.3e-12;
            tab[LAG_D5][k] = 10e-9; tab[LAG_D6][k] = 10e-9;
            tab[LAG_N1][k] = 20e-9; tab[LAG_N2][k] = 20e-9;
        end
        for (int j = 0; j < 4; j++)
            for (int k = 0; k < 4; k++)
                branch[j][k] = k != 1 ? 0.0 : (j == D5 || j == N1) ? 1.0 : -1.0;
        for (int j = 0; j < 2; j++) begin
            for (int k = 0; k < 3; k++)
                trim_g[j][k] = 0.0;
            for (int b = 0; b < 6; b++) begin
                trim_g_bit[j][b] = 0.0;
                trim_cap_bit[j][b] = 0.0;
            end
        end
        for (int b = 0; b < 6; b++) begin
            dac_bit[D5][b] = 10e-9 * (1 << b);
            dac_bit[D6][b] = -10e-9 * (1 << b);
        end
        reset_state();
    end

    // ---- TABLES AND POLYNOMIALS ----

    // segment from point k-1 to k of table x that holds x, walked from a guess
    // Each step starts from the last step's segment, so the walk is a step or none.
    function automatic int segment(input real x, input int xs, input int k);
        k = k < 1 ? 1 : k > in_points - 1 ? in_points - 1 : k;
        while (k < in_points - 1 && x > tab[xs][k]) k++;
        while (k > 1 && x <= tab[xs][k-1]) k--;
        return k;
    endfunction

    // table y against table x, linear in segment k, held at the ends
    function automatic real interpolate(input real x, input int xs, input int ys, input int k);
        if (x <= tab[xs][0]) return tab[ys][0];
        if (x >= tab[xs][in_points-1]) return tab[ys][in_points-1];
        return tab[ys][k-1] + (tab[ys][k] - tab[ys][k-1]) * (x - tab[xs][k-1]) / (tab[xs][k] - tab[xs][k-1]);
    endfunction

    function automatic real lookup(input real x, input int xs, input int ys);
        return interpolate(x, xs, ys, segment(x, xs, 1));
    endfunction

    function automatic real slope(input int xs, input int ys, input int k);
        return (tab[ys][k] - tab[ys][k-1]) / (tab[xs][k] - tab[xs][k-1]);
    endfunction

    function automatic real cubic(input int j, input real x);
        return branch[j][0] + x * (branch[j][1] + x * (branch[j][2] + x * branch[j][3]));
    endfunction

    function automatic real gain(input logic [3:0] code);
        real k = scale_gain[0];
        for (int b = 0; b < 4; b++)
            if (code[b]) k += scale_gain[b+1];
        return k;
    endfunction

    function automatic real dac(input int side);
        real i = dac_zero[side] + (copy_park === 1'b1 ? dac_search[side] : 0.0);
        for (int b = 0; b < 6; b++)
            if (trim[b] === 1'b1) i += dac_bit[side][b];
        return i;
    endfunction

    // copy DAC at the output, rising with its code as the input DAC's output does
    // The half unit lowers the output while cmp_en is high, so that phase 2 rounds.
    function automatic real copy_dac();
        real i = (real'(copy_trim) - 15.5) * copy_unit;
        return cmp_en === 1'b1 ? i - copy_unit / 2.0 : i;
    endfunction

    // first-order lag over one step: what is left of the distance to the target
    function automatic real decay(input real tau);
        return tau > 0.0 ? $exp(-dt / tau) : 0.0;
    endfunction

    function automatic real follow(input real y, input real target, input real tau);
        return target + (y - target) * decay(tau);
    endfunction

    // ---- EQUATIONS ----

    // The trim's output at D5 or D6 carries feed at the rest voltage, and loses g dV and C dV/dt
    // as the core moves the node by vd ln(I/I0). dV/dt = (vd / I) dI/dt, so the loss of C is a
    // lag of C vd / I on the core's input current.
    function automatic real core_input(input int side, input real feed, input real i, input logic settle);
        real rest = side == D5 ? core_i5 : core_i6;
        real g = trim_g[side][0] + i_static * (trim_g[side][1] + i_static * trim_g[side][2]);
        real c = trim_cap[side];
        real target;
        for (int b = 0; b < 6; b++)
            if (trim[b] === 1'b1) begin
                g += trim_g_bit[side][b];
                c += trim_cap_bit[side][b];
            end
        if (feed <= 0.0 || (g == 0.0 && c == 0.0)) return feed;
        if (settle || i <= 0.0) begin
            i = feed;
            repeat (4) i = feed - g * core_vd[side] * $ln((i > 0.0 ? i : rest) / rest);
            return i;
        end
        target = feed - g * core_vd[side] * $ln(i / rest);
        return follow(i, target, c * core_vd[side] / i);
    endfunction

    // every state at rest for the present inputs; the source's R takes its share of Iin
    task automatic reset_state();
        v_in = lookup(iin, IN_CURRENT, IN_VOLTAGE);
        repeat (4) v_in = lookup(iin - v_in / source_r, IN_CURRENT, IN_VOLTAGE);
        i_static = iin - v_in / source_r;
        step(1'b1);
    endtask

    // one step; settle puts every lag at its target
    task automatic step(input logic settle);
        real g, k, l, ratio, sum, i1_target, a, target, copy, copies_n1, copies_n2;
        dt = step_ns * 1e-9;

        // input node: (C + Cs) dV/dt = Iin - V/Rs - Istatic(V), semi-implicit
        at_v = segment(v_in, IN_VOLTAGE, at_v);
        at_i = segment(i_static, IN_CURRENT, at_i);
        g = slope(IN_VOLTAGE, IN_CURRENT, at_v) + 1.0 / source_r;
        if (!settle)
            v_in += dt * (iin - v_in / source_r - i_static)
                    / (interpolate(i_static, IN_CURRENT, IN_CAP, at_i) + source_c + dt * g);
        at_v = segment(v_in, IN_VOLTAGE, at_v);
        i_static = interpolate(v_in, IN_VOLTAGE, IN_CURRENT, at_v);
        at_i = segment(i_static, IN_CURRENT, at_i);

        // scalers and folds, scaled from the stored code's curves
        k = gain(scale) / gain(scale_stored[3:0]);
        for (int j = 0; j < 4; j++) begin
            target = k * cubic(j, i_static);
            i_branch[j] = settle ? target : follow(i_branch[j], target, interpolate(i_static, IN_CURRENT, LAG_D5 + j, at_i));
        end

        // core inputs with the DAC
        i_core[D5] = core_input(D5, core_i5 + i_branch[D5] + dac(D5), i_core[D5], settle);
        i_core[D6] = core_input(D6, core_i6 + i_branch[D6] + dac(D6), i_core[D6], settle);

        // core: ln(I1/I2) = ln c + n L + n3 L^3, I1 + I2 = t0 + t2 L^2, lag lag0 + lag2 L^2
        // L is held within +-3, past which the fit has no data and I1 or I2 is near zero.
        l = (i_core[D5] > 0.0 && i_core[D6] > 0.0) ? $ln(i_core[D5] / i_core[D6]) : i_core[D5] > i_core[D6] ? 3.0 : -3.0;
        l = l > 3.0 ? 3.0 : l < -3.0 ? -3.0 : l;
        ratio = core_c * $exp(l * (core_n + core_n3 * l * l));
        sum = core_tail + core_tail2 * l * l;
        i1_target = sum * ratio / (1.0 + ratio);
        a = settle ? 0.0 : decay(core_lag + core_lag2 * l * l);
        i1 = i1_target + (i1 - i1_target) * a;
        i2 = sum - i1_target + (i2 - sum + i1_target) * a;

        // copies, none while parked
        copies_n1 = 0.0;
        copies_n2 = 0.0;
        if (copy_park !== 1'b1) begin
            copy = copy_dac() + copy_offset;
            copies_n1 = i_branch[N1] - copy;
            copies_n2 = i_branch[N2] + copy;
        end

        // N1 and N2 pass to the pins through the regulated cascodes
        a = settle ? 0.0 : decay(out_lag);
        target = i1 - copy_dc_n1 - copies_n1;
        ip = target + (ip - target) * a;
        target = i2 - copy_dc_n2 - copies_n2;
        in_ = target + (in_ - target) * a;
        outp = ip;
        outn = in_;

        // loads
        v_outp = vdd - load_r * outp;
        v_outn = vdd - load_r * outn;
    endtask

    always #(step_ns) step(1'b0);

    // ---- COMPARATOR ----

    // decides on CLK rising while enabled; cmp = 1 when the output current is below zero
    always @(posedge clk)
        if (cmp_en === 1'b1)
            cmp <= (v_outp - v_outn + cmp_offset) > 0.0;

    initial cmp = 1'b0;

    // ---- PARAMETER FILE ----

    // Lines "name value ...", '#' starts a comment line; an unknown name stops the run.
    // Names are compared in an if chain, because Icarus mis-compares strings in a case.
    task automatic load(input string path);
        int fd, n;
        string name, rest;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "abesin_model: cannot open %s", path);
        while ($fscanf(fd, "%s", name) == 1) begin
            if (name.substr(0, 0) == "#") begin
                n = $fgets(rest, fd);
                continue;
            end
            if (name == "in_points") in_points = $rtoi(number(fd, path, name));
            else if (name == "in_current") read_row(fd, path, name, IN_CURRENT);
            else if (name == "in_voltage") read_row(fd, path, name, IN_VOLTAGE);
            else if (name == "in_cap") read_row(fd, path, name, IN_CAP);
            else if (name == "lag_d5") read_row(fd, path, name, LAG_D5);
            else if (name == "lag_d6") read_row(fd, path, name, LAG_D6);
            else if (name == "lag_n1") read_row(fd, path, name, LAG_N1);
            else if (name == "lag_n2") read_row(fd, path, name, LAG_N2);
            else if (name == "source_r") source_r = number(fd, path, name);
            else if (name == "source_c") source_c = number(fd, path, name);
            else if (name == "branch_d5") for (int k = 0; k < 4; k++) branch[D5][k] = number(fd, path, name);
            else if (name == "branch_d6") for (int k = 0; k < 4; k++) branch[D6][k] = number(fd, path, name);
            else if (name == "branch_n1") for (int k = 0; k < 4; k++) branch[N1][k] = number(fd, path, name);
            else if (name == "branch_n2") for (int k = 0; k < 4; k++) branch[N2][k] = number(fd, path, name);
            else if (name == "scale_gain") for (int b = 0; b < 5; b++) scale_gain[b] = number(fd, path, name);
            else if (name == "scale_stored") scale_stored = $rtoi(number(fd, path, name));
            else if (name == "dac_zero") for (int j = 0; j < 2; j++) dac_zero[j] = number(fd, path, name);
            else if (name == "dac_bit_d5") for (int b = 0; b < 6; b++) dac_bit[D5][b] = number(fd, path, name);
            else if (name == "dac_bit_d6") for (int b = 0; b < 6; b++) dac_bit[D6][b] = number(fd, path, name);
            else if (name == "dac_search") for (int j = 0; j < 2; j++) dac_search[j] = number(fd, path, name);
            else if (name == "core_c") core_c = number(fd, path, name);
            else if (name == "core_n") core_n = number(fd, path, name);
            else if (name == "core_n3") core_n3 = number(fd, path, name);
            else if (name == "core_tail") core_tail = number(fd, path, name);
            else if (name == "core_tail2") core_tail2 = number(fd, path, name);
            else if (name == "core_i5") core_i5 = number(fd, path, name);
            else if (name == "core_i6") core_i6 = number(fd, path, name);
            else if (name == "core_lag") core_lag = number(fd, path, name);
            else if (name == "core_lag2") core_lag2 = number(fd, path, name);
            else if (name == "copy_dc_n1") copy_dc_n1 = number(fd, path, name);
            else if (name == "copy_dc_n2") copy_dc_n2 = number(fd, path, name);
            else if (name == "core_vd") for (int j = 0; j < 2; j++) core_vd[j] = number(fd, path, name);
            else if (name == "trim_g_d5") for (int k = 0; k < 3; k++) trim_g[D5][k] = number(fd, path, name);
            else if (name == "trim_g_d6") for (int k = 0; k < 3; k++) trim_g[D6][k] = number(fd, path, name);
            else if (name == "trim_cap") for (int j = 0; j < 2; j++) trim_cap[j] = number(fd, path, name);
            else if (name == "trim_g_bit_d5") for (int b = 0; b < 6; b++) trim_g_bit[D5][b] = number(fd, path, name);
            else if (name == "trim_g_bit_d6") for (int b = 0; b < 6; b++) trim_g_bit[D6][b] = number(fd, path, name);
            else if (name == "trim_cap_bit_d5") for (int b = 0; b < 6; b++) trim_cap_bit[D5][b] = number(fd, path, name);
            else if (name == "trim_cap_bit_d6") for (int b = 0; b < 6; b++) trim_cap_bit[D6][b] = number(fd, path, name);
            else if (name == "copy_offset") copy_offset = number(fd, path, name);
            else if (name == "copy_unit") copy_unit = number(fd, path, name);
            else if (name == "out_lag") out_lag = number(fd, path, name);
            else if (name == "load_r") load_r = number(fd, path, name);
            else if (name == "cmp_offset") cmp_offset = number(fd, path, name);
            else if (name == "step_ns") step_ns = number(fd, path, name);
            else $fatal(1, "abesin_model: %s: unknown parameter %s", path, name);
        end
        $fclose(fd);
        if (in_points < 2 || in_points > POINTS) $fatal(1, "abesin_model: %s: in_points = %0d", path, in_points);
        reset_state();
    endtask

    // the next number of a parameter, which must be there
    function automatic real number(input int fd, input string path, input string name);
        real value;
        if ($fscanf(fd, "%f", value) != 1) $fatal(1, "abesin_model: %s: a value of %s is missing or garbled", path, name);
        return value;
    endfunction

    task automatic read_row(input int fd, input string path, input string name, input int row);
        if (in_points < 2 || in_points > POINTS) $fatal(1, "abesin_model: %s: %s before a valid in_points", path, name);
        for (int k = 0; k < in_points; k++) tab[row][k] = number(fd, path, name);
    endtask

endmodule
