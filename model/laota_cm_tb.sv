// Common-mode window of the LAOTA model over the whole source common-mode range.
`timescale 1ns / 1ps

module laota_cm_tb;

    `include "laota_params.svh"

    // Every figure here is a settled value, which does not depend on the step, and outside the
    // window the pair is off and the output takes hundreds of microseconds to settle.
    localparam real STEP_NS = 10.0;

    localparam integer POINTS = 41;            // 0 to VDD in steps of 0.025 VDD
    localparam real STEP_V = 0.02;             // differential source step for the gain

    localparam real SETTLE_CHUNK_NS = 1000.0;
    localparam integer SETTLE_CHUNKS = 2000;
    localparam real SETTLE_V = 1e-7;

    `include "laota_bench.svh"

    task automatic settle(output logic still);
        real last_p, last_n;
        integer chunk;
        still = 0;
        for (chunk = 0; chunk < SETTLE_CHUNKS && !still; chunk++) begin
            if (out_p != out_p || out_n != out_n) break;
            last_p = out_p;
            last_n = out_n;
            #(SETTLE_CHUNK_NS);
            still = absolute(out_p - last_p) < SETTLE_V && absolute(out_n - last_n) < SETTLE_V;
        end
    endtask

    real fraction, common, current, well, out_cm, rise, fall, gain;
    logic still, settled;
    integer point, table_file, unsettled;
    string table_path, row;

    initial begin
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

        table_file = 0;
        if ($value$plusargs("table=%s", table_path)) begin
            table_file = $fopen(table_path, "w");
            if (table_file == 0) $fatal(1, "cannot write the table to %s", table_path);
        end
        row = $sformatf("# model common-mode sweep, %g ns steps, well from VDD, settled values",
                        STEP_NS);
        $display("%s", row);
        if (table_file) $fdisplay(table_file, "%s", row);
        row = "# cm_vdd  cm_v    i_pair_ua  i_dev_pct  well_v   out_cm_v  gain     settled";
        $display("%s", row);
        if (table_file) $fdisplay(table_file, "%s", row);

        // SWEEP
        unsettled = 0;
        for (point = 0; point < POINTS; point++) begin
            fraction = point * 1.0 / (POINTS - 1);
            common = fraction * vdd_v;

            drive(common, 0.0);
            settle(settled);
            current = dut.i_pair;
            well = dut.well;
            out_cm = (out_p + out_n) / 2.0;

            drive(common, STEP_V);
            settle(still);
            settled &= still;
            rise = out_p - out_n;
            drive(common, -STEP_V);
            settle(still);
            settled &= still;
            fall = out_p - out_n;
            gain = (rise - fall) / (2.0 * STEP_V);
            if (!settled) unsettled++;

            row = $sformatf("%8.3f %6.3f %10.4f %10.2f %8.4f %9.4f %8.4f  %s", fraction, common,
                            current, (current - i_nom_ua) / i_nom_ua * 100.0, well, out_cm,
                            gain, settled ? "yes" : "no");
            $display("%s", row);
            if (table_file) $fdisplay(table_file, "%s", row);
        end
        if (table_file) $fclose(table_file);
        if (unsettled > 0) $fatal(1, "%0d points did not settle", unsettled);
        $finish(0);
    end

endmodule
