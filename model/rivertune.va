// rivertune frequency model: the tank's resonance from the codes, Vtune and the supply.
// The output is the frequency as a voltage, 1 V per GHz.

`include "constants.vams"
`include "disciplines.vams"

module rivertune_model(out, vtune, band, bank0, bank1, bank2, bias0, bias1, bias2, vcc, vss);
    output out;
    input vtune, band, bank0, bank1, bank2, bias0, bias1, bias2, vcc, vss;
    electrical out, vtune, band, bank0, bank1, bank2, bias0, bias1, bias2, vcc, vss;

    // coil model values, never fitted, so the fit can't trade inductance for capacitance
    parameter real l1 = 58.3p from (0:inf);
    parameter real l2 = 39.5p from (0:inf);

    // self-resonance of L2 with the taps' capacitance, low band only
    parameter real f_sr = 45e9 from (0:inf);

    // Every shape parameter is per band. In the high band the switch shorts L2, so the taps' capacitance
    // and L2 drop out and the tank swings less, which moves the varactor's large-signal curve. One set
    // for both bands left a few tenths of a percent of error that two small fits do not.
    parameter real c0_low = 190f from (0:inf);
    parameter real c_lsb_low = 14f from (0:inf);
    parameter real c_step_low = 40f from [0:inf);
    parameter real v_mid_low = 0.6;
    parameter real v_width_low = 0.2 from (0:inf);
    parameter real c0_high = 190f from (0:inf);
    parameter real c_lsb_high = 14f from (0:inf);
    parameter real c_step_high = 40f from [0:inf);
    parameter real v_mid_high = 0.6;
    parameter real v_width_high = 0.2 from (0:inf);

    // C0's supply (1/V) and temperature (1/K) coefficients around the fit's own conditions
    parameter real c0_vcc_low = 0;
    parameter real c0_temp_low = 0;
    parameter real c0_vcc_high = 0;
    parameter real c0_temp_high = 0;
    parameter real vcc_nom = 1.2 from (0:inf);
    parameter real temp_nom = 27;

    // Bias term: two slopes meeting at the trimmed code. It is zero there and defined at all eight codes,
    // and it follows the frequency's rise below the trimmed code and its fall above, which a single
    // polynomial through the trim's three or four codes does not.
    parameter integer bias_trim_low = 4 from [0:7];
    parameter real bias_down_low = 0;
    parameter real bias_up_low = 0;
    parameter integer bias_trim_high = 4 from [0:7];
    parameter real bias_down_high = 0;
    parameter real bias_up_high = 0;

    // Relative frequency step of banks 0 to 3, where bank[2] low adds a reference device to the tail
    // mirror and so cuts the tail. Zero by default, so that cards written before it still load.
    parameter real bank_step_low = 0;
    parameter real bank_step_high = 0;

    real supply, half, high, upper, bank, bias, offset;
    real c0, c_lsb, c_step, v_mid, v_width, c0_vcc, c0_temp, slope_down, slope_up, bank_step;
    real cap, k, b, fsr2, f2, bias_term;

    analog begin
        // codes as logic levels against vcc/2
        supply = V(vcc, vss);
        half = supply / 2;
        high = V(band, vss) > half ? 1 : 0;
        upper = V(bank2, vss) > half ? 1 : 0;
        bank = (V(bank0, vss) > half ? 1 : 0) + (V(bank1, vss) > half ? 2 : 0) + 4 * upper;
        bias = (V(bias0, vss) > half ? 1 : 0) + (V(bias1, vss) > half ? 2 : 0) + (V(bias2, vss) > half ? 4 : 0);

        // band's parameters
        if (high > 0.5) begin
            c0 = c0_high; c_lsb = c_lsb_high; c_step = c_step_high; v_mid = v_mid_high; v_width = v_width_high;
            c0_vcc = c0_vcc_high; c0_temp = c0_temp_high;
            slope_down = bias_down_high; slope_up = bias_up_high; offset = bias - bias_trim_high;
            bank_step = bank_step_high;
        end else begin
            c0 = c0_low; c_lsb = c_lsb_low; c_step = c_step_low; v_mid = v_mid_low; v_width = v_width_low;
            c0_vcc = c0_vcc_low; c0_temp = c0_temp_low;
            slope_down = bias_down_low; slope_up = bias_up_low; offset = bias - bias_trim_low;
            bank_step = bank_step_low;
        end

        // tank capacitance; the varactors' channels sit at vss, so their step follows vtune alone
        cap = c0 * (1 + c0_vcc * (supply - vcc_nom) + c0_temp * ($temperature - `P_CELSIUS0 - temp_nom))
              + bank * c_lsb
              + c_step * (1 + tanh((V(vtune, vss) - v_mid) / v_width)) / 2;
        k = 1 / (4 * `M_PI * `M_PI * cap);

        // f^2: k / L1 in the high band; in the low band the lower root of
        // L1 x^2 - (f_sr^2 (L1 + L2) + k) x + k f_sr^2 = 0, written without cancellation
        if (high > 0.5) begin
            f2 = k / l1;
        end else begin
            fsr2 = f_sr * f_sr;
            b = fsr2 * (l1 + l2) + k;
            f2 = 2 * k * fsr2 / (b + sqrt(b * b - 4 * l1 * k * fsr2));
        end

        bias_term = slope_down * min(offset, 0) + slope_up * max(offset, 0);
        V(out) <+ sqrt(f2) * (1 + bias_term + bank_step * (1 - upper)) / 1e9;
    end
endmodule
