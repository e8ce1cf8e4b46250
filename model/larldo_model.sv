// ============================================================================
// larldo_model.sv  -  real-number model of the larldo regulator
// ============================================================================

`timescale 1ns/1ps

module larldo_model #(
    parameter real STEP_NS = 0.1
) (
    input  logic       en,
    input  logic       clk,
    input  logic [4:0] trim,
    input  logic       cal,
    input  logic       soft_start,
    input  logic       strobe,
    input  real        vref,
    input  real        iload,
    input  real        gload = 0.0,
    input  real        offset,
    output logic       cmp,
    output real        vout,
    output real        gate,
    output real        split,
    output real        ivin
);

    // VCO load model: the sink lets go below 0.2 V, as on the benches
    localparam real LOAD_KNEE = 0.2;

    // ------------------------------------------------------------------------
    // Parameters, from the block runs at the corner
    // ------------------------------------------------------------------------
    real vin, ratio, r_divider, c_out;
    real pass_vout, gate_full, gate_light, pass_i_full, pass_i_light, pass_gout;
    real vos, a1, gm1, vin_full, vin_light, i_max, tau1;
    real i_bit [5];
    real i_half;
    real latch_offset, latch_delay;
    real i_quiescent, limit_vout, limit_onset, short_vout, limit_short, limit_extra;
    logic has_limit;

    task automatic parameter_value(input string name, output real value);
        string format;
        format = {name, "=%f"};
        if (!$value$plusargs(format, value))
            $fatal(1, "larldo_model: no +%s", name);
    endtask

    // derived
    real r_load, split_full, split_light, a2, pass_gm, c_miller, limit_slope;

    initial begin
        parameter_value("vin",            vin);
        parameter_value("ratio",          ratio);
        parameter_value("r_divider",      r_divider);
        parameter_value("c_out",          c_out);
        parameter_value("pass_vout",      pass_vout);
        parameter_value("gate_full",      gate_full);
        parameter_value("gate_light",     gate_light);
        parameter_value("pass_i_full",    pass_i_full);
        parameter_value("pass_i_light",   pass_i_light);
        parameter_value("pass_gout_full", pass_gout);
        parameter_value("vos",            vos);
        parameter_value("a1",             a1);
        parameter_value("gm1",            gm1);
        parameter_value("vin_full",       vin_full);
        parameter_value("vin_light",      vin_light);
        parameter_value("i_max",          i_max);
        parameter_value("tau1",           tau1);
        parameter_value("i_bit0",         i_bit[0]);
        parameter_value("i_bit1",         i_bit[1]);
        parameter_value("i_bit2",         i_bit[2]);
        parameter_value("i_bit3",         i_bit[3]);
        parameter_value("i_bit4",         i_bit[4]);
        parameter_value("i_half",         i_half);
        parameter_value("latch_offset",   latch_offset);
        parameter_value("latch_delay",    latch_delay);

        // The limit and the VIN current come as one set. Parameter files
        // from before the limit hold none of them, and the model then has
        // no ceiling on the pass current and no quiescent current.
        has_limit = $test$plusargs("limit_");
        if (has_limit) begin
            parameter_value("i_quiescent", i_quiescent);
            parameter_value("limit_vout",  limit_vout);
            parameter_value("limit_onset", limit_onset);
            parameter_value("short_vout",  short_vout);
            parameter_value("limit_short", limit_short);
            parameter_value("limit_extra", limit_extra);
            if (!(limit_vout > short_vout && short_vout >= 0.0 && limit_onset > 0.0 && limit_short > 0.0))
                $fatal(1, "larldo_model: limit from %g A at %g V to %g A at %g V",
                       limit_onset, limit_vout, limit_short, short_vout);
            limit_slope = (limit_onset - limit_short) / (limit_vout - short_vout);
        end else begin
            i_quiescent = 0.0;
            limit_extra = 0.0;
        end

        // first stage
        r_load   = a1 / gm1;
        c_miller = tau1 / r_load;

        // second stage and pass device, one inverting gain through two points
        split_full  = a1 * (vin_full - vos);
        split_light = a1 * (vin_light - vos);
        a2          = (gate_light - gate_full) / (split_light - split_full);
        pass_gm     = (pass_i_full - pass_i_light) / (gate_light - gate_full);
        if (!(r_load > 0.0 && tau1 > 0.0 && a2 > 0.0 && pass_gm > 0.0 && c_out > 0.0))
            $fatal(1, "larldo_model: parameters give r_load %g, a2 %g, pass gm %g", r_load, a2, pass_gm);
    end

    // ------------------------------------------------------------------------
    // Trim DAC, bit high sinks from B, the half unit from A while CAL is high
    // ------------------------------------------------------------------------
    function automatic real dac_from_b(input logic [4:0] code, input logic cal_high);
        real total;
        total = cal_high ? 0.0 : i_half;
        for (int k = 0; k < 5; k++)
            if (code[k])
                total += i_bit[k];
        return total;
    endfunction

    function automatic real dac_from_a(input logic [4:0] code, input logic cal_high);
        return dac_from_b(~code, !cal_high);
    endfunction

    // ------------------------------------------------------------------------
    // Loop, advanced in fixed steps
    // ------------------------------------------------------------------------
    real dt, v_inn, split_target, split_needed, i_need, g_need, i_first, slope;
    real fraction, i_ceiling, g_ceiling, i_pass;
    logic limited;

    // VOUT after one implicit step, for a net CURRENT into c_out that falls
    // by CONDUCTANCE per volt of VOUT. The step is implicit because a 1 Ohm
    // load discharges c_out in 20 ps, far inside STEP_NS.
    function automatic real vout_after(input real current, input real conductance);
        return vout + dt * current / (c_out + dt * ((conductance > 0.0) ? conductance : 0.0));
    endfunction

    initial begin
        vout  = 0.0;
        split = 0.0;
        gate  = 0.0;
        ivin  = 0.0;
        dt    = STEP_NS * 1e-9;
    end

    always #(STEP_NS) begin
        // load and divider
        if (vout < LOAD_KNEE) begin
            i_need = iload * vout / LOAD_KNEE;
            g_need = iload / LOAD_KNEE;
        end else begin
            i_need = iload;
            g_need = 0.0;
        end
        i_need += (gload + 1.0 / r_divider) * vout;
        g_need += gload + 1.0 / r_divider;

        // ceiling of the pass current, straight in VOUT from the short to the onset
        fraction  = 1.0;
        i_ceiling = 0.0;
        g_ceiling = 0.0;
        if (has_limit) begin
            fraction = (vout - short_vout) / (limit_vout - short_vout);
            if (fraction > 1.0)
                fraction = 1.0;
            else if (fraction < 0.0)
                fraction = 0.0;
            else
                g_ceiling = limit_slope;
            i_ceiling = limit_short + fraction * (limit_onset - limit_short);
        end

        // first stage: INN on VREF during calibration, on the divider tap after
        v_inn = cal ? vref : ratio * vout;
        if (en)
            split_target = a1 * (v_inn - vref - vos - offset)
                         + r_load * (dac_from_b(trim, cal) - dac_from_a(trim, cal));
        else
            split_target = 0.0;

        limited = 1'b0;
        if (cal || !en) begin
            // pass gate held at VIN, A and B settle on the first-stage pole
            split  = split + (split_target - split) * dt / tau1;
            gate   = vin;
            i_pass = 0.0;
            vout   = vout_after(-i_need, g_need);
        end else begin
            // Miller loop: A - B stays where the pass device carries the load,
            // and the first stage's current into Cc moves VOUT
            split_needed = split_full
                         + (pass_i_full - i_need - pass_gout * (vout - pass_vout)) / (pass_gm * a2);
            i_first = (split_target - split_needed) / r_load;

            // The clamp also stands for the soft start, whose weak GATE
            // pull-up only lets Cc limit the slope in both directions, so
            // soft_start needs no term of its own.
            if (i_first > i_max)
                i_first = i_max;
            else if (i_first < -i_max)
                i_first = -i_max;
            slope  = -i_first / c_miller;
            i_pass = i_need + c_out * slope;
            split  = split_needed;
            gate   = gate_full + a2 * (split - split_full);

            // the pass device only sources current, and never above the ceiling
            if (i_pass < 0.0) begin
                i_pass = 0.0;
                vout   = vout_after(-i_need, g_need);
            end else if (has_limit && i_pass > i_ceiling) begin
                limited = 1'b1;
                i_pass  = i_ceiling;
                gate    = gate_full - (i_ceiling - pass_i_full) / pass_gm;
                if (gate < 0.0)
                    gate = 0.0;
                vout    = vout_after(i_ceiling - i_need, g_need - g_ceiling);
            end else
                vout = vout + slope * dt;
        end
        if (vout < 0.0)
            vout = 0.0;

        // VIN current, the limit's own share growing toward the short
        ivin = i_pass + (en ? i_quiescent : 0.0) + (limited ? (1.0 - fraction) * limit_extra : 0.0);
    end

    // ------------------------------------------------------------------------
    // Latch, decides on a falling CLK edge while STROBE is high
    // ------------------------------------------------------------------------
    logic decision;

    initial cmp = 1'b0;

    always @(negedge clk) begin
        if (strobe && en) begin
            decision = split > latch_offset;
            cmp <= #(latch_delay * 1e9) decision;
        end
    end

endmodule
