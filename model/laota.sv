// Real-number model of LAOTA, the fully differential inverting gain stage, for chip-level simulation.
`timescale 1ns / 1ps

module laota #(
    // GAIN NETWORK
    parameter real rin_kohm = 30.0,      // input resistor, in_p to sum_n and in_n to sum_p
    parameter real rf_kohm = 160.0,      // feedback resistor, out_p to sum_n and out_n to sum_p
    parameter real rs_kohm = 10.0,       // source resistance in front of in_p and in_n

    // OPEN LOOP
    parameter real a0 = 1000.0,          // differential DC gain, gates to outputs
    parameter real gbw_mhz = 2.0,
    parameter real p2_mhz = 3.0,
    parameter real gm_exponent = 0.5,    // GBW against pair current, near square law

    // OUTPUT
    parameter real ocm_mv = 0.0,         // output common mode from VDD/2, gates at VDD/2
    parameter real ocm_slope = 0.0,      // output common mode against gate common mode
    parameter real sat_lo_v = 0.15,      // lowest output above vss
    parameter real sat_hi_v = 0.15,      // highest output below vdd

    // OFFSET
    parameter real vos_mv = 0.0,         // referred to in_p minus in_n

    // COMMON-MODE WINDOW
    // Well voltages are from VDD, the gate common mode from VDD/2.
    parameter real i_nom_ua = 4.0,       // each main device
    parameter real well_mid_v = 0.0,     // well at a gate common mode of VDD/2
    parameter real well_slope = -6.0,    // well needed against gate common mode
    parameter real well_min_v = -0.3,    // lower clamp
    parameter real well_max_v = 0.4,     // upper clamp
    parameter real i_well_slope = 1.5,   // relative pair current against well shortfall, per V

    // ENABLE
    parameter real t_on_us = 2.0,        // pair current within 10% after en rises
    parameter real pd_gain = 1.0,        // outputs against inputs with en low, differential
    parameter real pd_ocm_mv = 0.0,      // output common mode from the input common mode, en low

    parameter real step_ns = 1.0
) (
    input real vdd,
    input real vss,
    input real vdd33,
    input wire logic en,
    input real iref,                     // A, sunk
    input real in_p,                     // source voltages, behind rs_kohm
    input real in_n,
    output real out_p,
    output real out_n
);

    localparam real PI = 3.14159265358979;
    localparam real LN10 = 2.302585093;

    // The bias-ok detector and the vdd33 presence are taken at half their nominal levels; the
    // model does not characterise their thresholds.
    localparam real IREF_OK = 0.5e-6;
    localparam real VDD33_OK = 1.65;

    real rs, ri, rf, beta;
    real sum_p, sum_n, gate_d, gate_cm;
    real well_need, well, i_rel, i_pair, i_on, gm_scale;
    real f1, x1, x2, ocm, hi, lo;
    real alpha1, alpha2, alpha_on;
    real drive_p, drive_n, in_cm;
    logic active, unknown;

    function automatic real soft_limit(input real v, input real low, input real high);
        real middle, half;
        middle = (high + low) / 2.0;
        half = (high - low) / 2.0;
        return middle + half * $tanh((v - middle) / half);
    endfunction

    function automatic real clamp(input real v, input real low, input real high);
        return v < low ? low : (v > high ? high : v);
    endfunction

    function automatic logic not_a_number(input real v);
        return v != v;
    endfunction

    initial begin
        x1 = 0.0;
        x2 = 0.0;
        i_on = 0.0;
        out_p = 0.0;
        out_n = 0.0;
        well = 0.0;
        i_pair = 0.0;
    end

    always #(step_ns) begin
        rs = rs_kohm * 1e3;
        ri = rin_kohm * 1e3;
        rf = rf_kohm * 1e3;
        beta = (ri + rs) / (ri + rs + rf);

        unknown = $isunknown(en) || not_a_number(vdd) || not_a_number(vss) || not_a_number(vdd33)
                  || not_a_number(iref) || not_a_number(in_p) || not_a_number(in_n);
        active = !unknown && en === 1'b1 && iref >= IREF_OK && vdd33 - vss >= VDD33_OK;

        // SUMMING NODES
        // The pair's gates draw no current, so each node divides its input and its output.
        drive_p = in_p + vos_mv * 0.5e-3;
        drive_n = in_n - vos_mv * 0.5e-3;
        sum_n = (drive_p * rf + out_p * (ri + rs)) / (ri + rs + rf);
        sum_p = (drive_n * rf + out_n * (ri + rs)) / (ri + rs + rf);
        gate_d = sum_p - sum_n;
        gate_cm = (sum_p + sum_n) / 2.0 - (vdd + vss) / 2.0;

        // COMMON-MODE WINDOW
        well_need = well_mid_v + well_slope * gate_cm;
        well = clamp(well_need, well_min_v, well_max_v);
        i_rel = 1.0 + i_well_slope * (well_need - well);
        if (i_rel < 0.0) i_rel = 0.0;

        // ENABLE
        alpha_on = 1.0 - $exp(-step_ns * 1e-3 * LN10 / t_on_us);
        i_on = active ? i_on + (1.0 - i_on) * alpha_on : 0.0;
        i_pair = i_nom_ua * i_rel * i_on;
        gm_scale = $pow(i_rel * i_on, gm_exponent);

        // OPEN LOOP
        // The pair's gm scales the DC gain and the GBW alike, and leaves the first pole in place.
        f1 = gbw_mhz * 1e6 / a0;
        alpha1 = 1.0 - $exp(-2.0 * PI * f1 * step_ns * 1e-9);
        alpha2 = 1.0 - $exp(-2.0 * PI * p2_mhz * 1e6 * step_ns * 1e-9);
        x1 = active ? x1 + (a0 * gm_scale * gate_d - x1) * alpha1 : 0.0;
        x2 = active ? x2 + (x1 - x2) * alpha2 : 0.0;

        // OUTPUTS
        ocm = (vdd + vss) / 2.0 + ocm_mv * 1e-3 + ocm_slope * gate_cm;
        lo = vss + sat_lo_v;
        hi = vdd - sat_hi_v;
        in_cm = (in_p + in_n) / 2.0;
        if (unknown) begin
            out_p = 0.0 / 0.0;
            out_n = 0.0 / 0.0;
        end else if (active) begin
            out_p = soft_limit(ocm + x2 / 2.0, lo, hi);
            out_n = soft_limit(ocm - x2 / 2.0, lo, hi);
        end else begin
            out_p = in_cm + pd_ocm_mv * 1e-3 + pd_gain * (in_p - in_n) / 2.0;
            out_n = in_cm + pd_ocm_mv * 1e-3 - pd_gain * (in_p - in_n) / 2.0;
        end
    end

endmodule
