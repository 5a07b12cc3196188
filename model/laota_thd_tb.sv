// THD of the LAOTA model against output amplitude at 1 kHz.
`timescale 1ns / 1ps

module laota_thd_tb;

    `include "laota_params.svh"

    // A 1 kHz period is 1e5 steps of 10 ns instead of 1e6 of 1 ns, and the loop gain that sets
    // the distortion up to the ninth harmonic does not depend on the step.
    localparam real STEP_NS = 10.0;
    localparam real PI = 3.14159265358979;

    localparam real SIGNAL_HZ = 1e3;
    localparam integer HARMONICS = 9;
    localparam integer SAMPLE_STEPS = 10;     // model steps per stimulus update and sample
    localparam real LEAD_US = 200.0;
    localparam integer AMPLITUDES = 11;
    localparam real STEP_V = 0.02;            // differential source step for the gain

    localparam real SETTLE_CHUNK_NS = 1000.0;
    localparam integer SETTLE_CHUNKS = 200;
    localparam real SETTLE_V = 1e-7;

    `include "laota_bench.svh"

    real target_vpp[0:AMPLITUDES-1] = '{0.1, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6, 1.8, 2.0};
    real harmonic_re[1:HARMONICS], harmonic_im[1:HARMONICS];
    real vcm, gain, hold_ns, t, difference, theta, amplitude, fundamental, rest;
    real thd, out_lo, out_hi;
    logic settled;
    integer samples, lead, n, h, point, points, bad_points;
    string row;

    initial begin
        vcm = vdd_v / 2.0;
        power_up;

        // SMALL-SIGNAL GAIN
        step_gain(vcm, gain, settled);
        if (!settled || !(absolute(gain) > 0.0))
            $fatal(1, "no settled small-signal gain (%g V/V)", gain);

        open_table;
        row = $sformatf("# model THD at %g kHz, differential, %g ns steps, small-signal gain %g V/V",
                        SIGNAL_HZ * 1e-3, STEP_NS, gain);
        table_line(row);
        row = "# target_vpp  out_vpp  thd_dbc  thd_pct  out_min_v  out_max_v";
        table_line(row);

        // AMPLITUDE SWEEP
        // +amplitudes=N runs the first N amplitudes only
        if (!$value$plusargs("amplitudes=%d", points)) points = AMPLITUDES;
        if (points < 1 || points > AMPLITUDES) $fatal(1, "amplitudes must be 1 to %0d", AMPLITUDES);
        hold_ns = SAMPLE_STEPS * STEP_NS;
        samples = $rtoi(1e9 / SIGNAL_HZ / hold_ns + 0.5);
        lead = $rtoi(LEAD_US * 1e3 / hold_ns + 0.5);
        bad_points = 0;
        for (point = 0; point < points; point++) begin
            amplitude = target_vpp[point] / 2.0 / absolute(gain);
            for (h = 1; h <= HARMONICS; h++) begin
                harmonic_re[h] = 0.0;
                harmonic_im[h] = 0.0;
            end
            out_lo = vdd_v;
            out_hi = 0.0;
            for (n = -lead; n < samples; n++) begin
                t = n * hold_ns * 1e-9;
                theta = 2.0 * PI * SIGNAL_HZ * t;
                if (n >= 0) begin
                    difference = out_p - out_n;
                    for (h = 1; h <= HARMONICS; h++) begin
                        harmonic_re[h] += difference * $sin(h * theta);
                        harmonic_im[h] += difference * $cos(h * theta);
                    end
                    if (out_p < out_lo) out_lo = out_p;
                    if (out_n < out_lo) out_lo = out_n;
                    if (out_p > out_hi) out_hi = out_p;
                    if (out_n > out_hi) out_hi = out_n;
                end
                drive(vcm, amplitude * $sin(theta));
                #(hold_ns);
            end

            fundamental = 2.0 / samples
                          * $sqrt(harmonic_re[1] ** 2 + harmonic_im[1] ** 2);
            rest = 0.0;
            for (h = 2; h <= HARMONICS; h++)
                rest += (2.0 / samples) ** 2 * (harmonic_re[h] ** 2 + harmonic_im[h] ** 2);
            thd = $sqrt(rest) / fundamental;
            if (!(thd >= 0.0)) bad_points++;
            row = $sformatf("%11.2f %8.4f %8.1f %8.4f %10.4f %10.4f", target_vpp[point],
                            2.0 * fundamental, 20.0 * $log10(thd), 100.0 * thd, out_lo, out_hi);
            table_line(row);
        end
        if (table_file) $fclose(table_file);
        if (bad_points > 0) $fatal(1, "%0d amplitudes gave no THD", bad_points);
        $finish(0);
    end

endmodule
