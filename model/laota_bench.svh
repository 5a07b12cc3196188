// The model on laota_params.svh and the includer's step and settling limits, for every testbench.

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

// Both outputs move less than SETTLE_V in SETTLE_CHUNK_NS, tried at most SETTLE_CHUNKS times
task automatic settle_outputs(output logic still, output integer chunks);
    real last_p, last_n;
    still = 0;
    for (chunks = 0; chunks < SETTLE_CHUNKS && !still; chunks++) begin
        if (out_p != out_p || out_n != out_n) break;
        last_p = out_p;
        last_n = out_n;
        #(SETTLE_CHUNK_NS);
        still = absolute(out_p - last_p) < SETTLE_V && absolute(out_n - last_n) < SETTLE_V;
    end
endtask

// Differential gain from settled steps of +-STEP_V at the sources around a common mode
task automatic step_gain(input real common, output real gain, output logic settled);
    real rise;
    logic still;
    integer chunks;
    drive(common, STEP_V);
    settle_outputs(settled, chunks);
    rise = out_p - out_n;
    drive(common, -STEP_V);
    settle_outputs(still, chunks);
    settled &= still;
    gain = (rise - (out_p - out_n)) / (2.0 * STEP_V);
endtask

// Corner supplies, 1 uA into iref, sources at VDD/2, 5 us in power-down, then 50 us enabled
task automatic power_up;
    vdd = vdd_v;
    vss = 0.0;
    vdd33 = vdd33_v;
    iref = 1e-6;
    en = 0;
    drive(vdd_v / 2.0, 0.0);
    #(STEP_NS / 2.0);
    #(5e3);
    en = 1;
    #(50e3);
endtask

// Record tables: printed, and written to the file that +table= names
integer table_file = 0;

task automatic open_table;
    string path;
    if ($value$plusargs("table=%s", path)) begin
        table_file = $fopen(path, "w");
        if (table_file == 0) $fatal(1, "cannot write the table to %s", path);
    end
endtask

task automatic table_line(input string row);
    $display("%s", row);
    if (table_file) $fdisplay(table_file, "%s", row);
endtask
