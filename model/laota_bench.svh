// The model on laota_params.svh and the includer's STEP_NS, with its pins, for every testbench.

real vdd, vss, vdd33, iref, in_p, in_n, out_p, out_n;
logic en;

laota #(
    .rin_kohm(rin_kohm), .rf_kohm(rf_kohm), .rs_kohm(rs_kohm),
    .a0(a0), .gbw_mhz(gbw_mhz), .p2_mhz(p2_mhz), .gm_exponent(gm_exponent),
    .ocm_mv(ocm_mv), .ocm_slope(ocm_slope), .sat_lo_v(sat_lo_v), .sat_hi_v(sat_hi_v),
    .vos_mv(vos_mv),
    .i_nom_ua(i_nom_ua), .well_mid_v(well_mid_v), .well_slope(well_slope),
    .well_min_v(well_min_v), .well_max_v(well_max_v), .i_well_slope(i_well_slope),
    .t_on_us(t_on_us), .pd_gain(pd_gain), .pd_ocm_mv(pd_ocm_mv),
    .step_ns(STEP_NS)
) dut (
    .vdd(vdd), .vss(vss), .vdd33(vdd33), .en(en), .iref(iref),
    .in_p(in_p), .in_n(in_n), .out_p(out_p), .out_n(out_n)
);

function automatic real absolute(input real v);
    return v < 0.0 ? -v : v;
endfunction

task automatic drive(input real common, input real difference);
    in_p = common + difference / 2.0;
    in_n = common - difference / 2.0;
endtask
