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

    real fraction, common, current, well, out_cm, gain;
    logic still, settled;
    integer chunks;
    integer point, unsettled;
    string row;

    initial begin
        power_up;

        open_table;
        row = $sformatf("# model common-mode sweep, %g ns steps, well from VDD, settled values",
                        STEP_NS);
        table_line(row);
        row = "# cm_vdd  cm_v    i_pair_ua  i_dev_pct  well_v   out_cm_v  gain     settled";
        table_line(row);

        // SWEEP
        unsettled = 0;
        for (point = 0; point < POINTS; point++) begin
            fraction = point * 1.0 / (POINTS - 1);
            common = fraction * vdd_v;

            drive(common, 0.0);
            settle_outputs(settled, chunks);
            current = dut.i_pair;
            well = dut.well;
            out_cm = (out_p + out_n) / 2.0;

            step_gain(common, gain, still);
            settled &= still;
            if (!settled) unsettled++;

            row = $sformatf("%8.3f %6.3f %10.4f %10.2f %8.4f %9.4f %8.4f  %s", fraction, common,
                            current, (current - i_nom_ua) / i_nom_ua * 100.0, well, out_cm,
                            gain, settled ? "yes" : "no");
            table_line(row);
        end
        if (table_file) $fclose(table_file);
        if (unsettled > 0) $fatal(1, "%0d points did not settle", unsettled);
        $finish(0);
    end

endmodule
