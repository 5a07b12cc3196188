// Self-checking testbench of the LAOTA real-number model.
`timescale 1ns / 1ps

module laota_tb;

    `include "laota_params.svh"

    localparam real STEP_NS = 1.0;
    localparam real PI = 3.14159265358979;

    // SPECIFICATION LIMITS
    localparam real GAIN_MIN = -4.3;
    localparam real GAIN_MAX = -3.7;
    localparam real BW_MIN_KHZ = 200.0;
    localparam real VOS_MAX_MV = 3.0;
    localparam real I_DEV_MAX_PCT = 10.0;
    localparam real WELL_LIMIT_LO_V = -0.35;
    localparam real WELL_LIMIT_HI_V = 0.5;
    localparam real SETTLE_MAX_US = 20.0;

    // MODEL LIMITS
    localparam real VOS_MATCH = 0.05;        // measured offset against vos_mv
    localparam real VOS_FLOOR_MV = 1e-3;     // for vos_mv near zero
    localparam real PD_TOLERANCE_V = 1e-6;
    localparam real RESET_MAX_MV = 1.0;
    localparam real CLAMP_TOLERANCE_V = 1e-9;
    localparam real SETTLE_BAND = 0.1;

    // STIMULUS
    localparam real STEP_V = 0.02;           // differential source step for the gain
    localparam real PD_COMMON_V = 0.03;
    localparam real PD_DIFFERENCE_V = 0.02;
    localparam real WINDOW_LO = 0.47;
    localparam real WINDOW_HI = 0.53;
    localparam integer WINDOW_POINTS = 13;
    localparam real OUTSIDE_LO = 0.2;
    localparam real OUTSIDE_HI = 0.8;
    localparam real OUTSIDE_US = 20.0;
    localparam real ON_SAMPLE_NS = 10.0;
    localparam integer ON_SAMPLES = 5000;

    // Every tone is a multiple of TONE_BASE_HZ and one base period is correlated, so all the
    // response points come from a single 100 us run instead of one run per frequency.
    localparam real TONE_BASE_HZ = 10e3;
    localparam integer TONES_PER_DECADE = 16;
    localparam integer TONE_SLOTS = 49;      // 10 kHz to 10 MHz
    localparam integer TONE_HOLD = 10;       // model steps per stimulus update
    localparam real TONE_V = 0.2e-3;         // each tone, differential at the source
    localparam real TONE_LEAD_US = 30.0;

    // SETTLING
    localparam real SETTLE_CHUNK_NS = 1000.0;
    localparam integer SETTLE_CHUNKS = 60;
    localparam real SETTLE_V = 1e-7;

    `include "laota_bench.svh"

    function automatic real larger(input real a, input real b);
        return a > b ? a : b;
    endfunction

    function automatic real smaller(input real a, input real b);
        return a < b ? a : b;
    endfunction

    function automatic logic not_a_number(input real v);
        return v != v;
    endfunction

    function automatic logic at_clamp(input real v);
        return absolute(v - well_min_v) <= CLAMP_TOLERANCE_V
               || absolute(v - well_max_v) <= CLAMP_TOLERANCE_V;
    endfunction

    // UNKNOWN MONITOR
    // Sampled half a step after each model step, from the first step on.
    integer nan_steps = 0;
    integer unknown_steps = 0;

    initial begin
        #(STEP_NS * 1.5);
        forever begin
            if (not_a_number(out_p) || not_a_number(out_n)) nan_steps++;
            if ($isunknown(dut.active) || $isunknown(en)) unknown_steps++;
            #(STEP_NS);
        end
    end

    // DRIVE AND SETTLE
    integer unsettled = 0;
    integer settle_chunks_max = 0;

    task automatic wait_us(input real us);
        #(us * 1e3);
    endtask

    task automatic settle;
        integer chunks;
        logic still;
        settle_outputs(still, chunks);
        if (!still) unsettled++;
        if (chunks > settle_chunks_max) settle_chunks_max = chunks;
    endtask

    // CHECK REPORT
    logic checking;
    integer failures = 0;

    task automatic report(input string name, input logic pass, input string text);
        if (!checking) return;
        $display("%s %s %s", pass ? "PASS" : "FAIL", name, text);
        if (!pass) failures++;
    endtask

    // FIGURES
    real vcm, gain, bw_khz, peaking_db, vos_meas_mv, ocm_v, i_dev_pct, well_lo_v, well_hi_v;
    real settle_us, pd_out_v, pd_current_ua, pd_error_v;

    // TONE GRID
    integer tone_count;
    integer tone_k[0:TONE_SLOTS-1];
    real tone_phase[0:TONE_SLOTS-1];
    real tone_re[0:TONE_SLOTS-1];
    real tone_im[0:TONE_SLOTS-1];
    real tone_hz[0:TONE_SLOTS-1];
    real tone_gain[0:TONE_SLOTS-1];

    task automatic build_tones;
        integer slot, k;
        tone_count = 0;
        for (slot = 0; slot < TONE_SLOTS; slot++) begin
            k = $rtoi($pow(10.0, slot * 1.0 / TONES_PER_DECADE) + 0.5);
            if (tone_count == 0 || k != tone_k[tone_count - 1]) begin
                tone_k[tone_count] = k;
                tone_count++;
            end
        end

        // Schroeder phases keep the crest factor of the sum low
        for (slot = 0; slot < tone_count; slot++) begin
            tone_phase[slot] = PI * slot * slot / tone_count;
            tone_hz[slot] = tone_k[slot] * TONE_BASE_HZ;
        end
    endtask

    task automatic measure_response;
        real hold_ns, t, difference, sum, theta, s, c, magnitude, hold_gain, x;
        integer samples, lead, n, i;
        hold_ns = TONE_HOLD * STEP_NS;
        samples = $rtoi(1e9 / TONE_BASE_HZ / hold_ns + 0.5);
        lead = $rtoi(TONE_LEAD_US * 1e3 / hold_ns + 0.5);
        for (i = 0; i < tone_count; i++) begin
            tone_re[i] = 0.0;
            tone_im[i] = 0.0;
        end

        for (n = -lead; n < samples; n++) begin
            t = n * hold_ns * 1e-9;
            difference = out_p - out_n;
            sum = 0.0;
            for (i = 0; i < tone_count; i++) begin
                theta = 2.0 * PI * tone_hz[i] * t + tone_phase[i];
                s = $sin(theta);
                sum += s;
                if (n >= 0) begin
                    c = $cos(theta);
                    tone_re[i] += difference * s;
                    tone_im[i] += difference * c;
                end
            end
            drive(vcm, TONE_V * sum);
            #(hold_ns);
        end
        drive(vcm, 0.0);

        // The stimulus is held for TONE_HOLD model steps, which takes its own sinc off each tone.
        for (i = 0; i < tone_count; i++) begin
            x = PI * tone_hz[i] * STEP_NS * 1e-9;
            hold_gain = $sin(TONE_HOLD * x) / (TONE_HOLD * $sin(x));
            magnitude = 2.0 / samples * $sqrt(tone_re[i] * tone_re[i] + tone_im[i] * tone_im[i]);
            tone_gain[i] = magnitude / (TONE_V * hold_gain);
        end
    endtask

    // A single pole makes 1/|H|^2 a straight line in f^2, so the -3 dB point is interpolated
    // on that line, from DC (relative power 1) for the first tone.
    task automatic find_bandwidth;
        real reference, power, last_power, last_hz, top;
        integer i;
        reference = absolute(gain);
        bw_khz = 0.0 / 0.0;
        last_power = 1.0;
        last_hz = 0.0;
        top = -1e9;
        for (i = 0; i < tone_count; i++) begin
            power = (reference / tone_gain[i]) ** 2;
            if (bw_khz != bw_khz && power > 2.0)
                bw_khz = $sqrt(last_hz ** 2 + (2.0 - last_power) * (tone_hz[i] ** 2 - last_hz ** 2)
                               / (power - last_power)) * 1e-3;
            last_power = power;
            last_hz = tone_hz[i];
            if (tone_gain[i] > top) top = tone_gain[i];
        end
        peaking_db = 20.0 * $log10(top / reference);
        if (peaking_db < 0.0) peaking_db = 0.0;
    endtask

    task automatic write_response(input string path);
        integer file, i;
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "cannot write the response to %s", path);
        $fdisplay(file, "# frequency_hz gain_db (model closed-loop response, laota_tb)");
        for (i = 0; i < tone_count; i++) begin
            $fdisplay(file, "%g %g", tone_hz[i], 20.0 * $log10(tone_gain[i]));
            if (bw_khz == bw_khz && tone_hz[i] >= 4e3 * bw_khz) break;
        end
        $fclose(file);
    endtask

    // SEQUENCE
    string response_path;
    real rise, fall, centre, current, deviation, level, reference_p, reference_n;
    real window_lo_v[0:1], window_hi_v[0:1], out_lo_v[0:1], out_hi_v[0:1], end_well_v[0:1];
    real on_current[0:ON_SAMPLES-1];
    real final_current, reset_error_mv;
    integer i, side, last_out, outside_nan[0:1];

    initial begin
        checking = $test$plusargs("check");
        build_tones;

        vdd = vdd_v;
        vss = 0.0;
        vdd33 = vdd33_v;
        iref = 1e-6;
        en = 0;
        vcm = vdd_v / 2.0;
        drive(vcm, 0.0);
        #(STEP_NS / 2.0);

        // POWER-DOWN
        wait_us(5.0);
        pd_out_v = (out_p + out_n) / 2.0;
        pd_current_ua = dut.i_pair;
        pd_error_v = absolute(pd_out_v - (vcm + pd_ocm_mv * 1e-3));
        drive(vcm + PD_COMMON_V, PD_DIFFERENCE_V);
        wait_us(1.0);
        level = vcm + PD_COMMON_V + pd_ocm_mv * 1e-3;
        pd_error_v = larger(pd_error_v, absolute(out_p - (level + pd_gain * PD_DIFFERENCE_V / 2.0)));
        pd_error_v = larger(pd_error_v, absolute(out_n - (level - pd_gain * PD_DIFFERENCE_V / 2.0)));
        pd_current_ua = larger(absolute(pd_current_ua), absolute(dut.i_pair));
        drive(vcm, 0.0);
        wait_us(1.0);

        // ENABLE
        en = 1;
        for (i = 0; i < ON_SAMPLES; i++) begin
            on_current[i] = dut.i_pair;
            #(ON_SAMPLE_NS);
        end
        final_current = on_current[ON_SAMPLES - 1];
        last_out = -1;
        for (i = 0; i < ON_SAMPLES; i++)
            if (!(absolute(on_current[i] - final_current) <= SETTLE_BAND * absolute(final_current)))
                last_out = i;
        settle_us = (last_out + 1) * ON_SAMPLE_NS * 1e-3;

        // GAIN AND OFFSET
        drive(vcm, STEP_V);
        settle;
        rise = out_p - out_n;
        drive(vcm, -STEP_V);
        settle;
        fall = out_p - out_n;
        drive(vcm, 0.0);
        settle;
        centre = out_p - out_n;
        ocm_v = (out_p + out_n) / 2.0;
        gain = (rise - fall) / (2.0 * STEP_V);
        vos_meas_mv = centre / gain * 1e3;

        // COMMON-MODE WINDOW
        i_dev_pct = 0.0;
        for (i = 0; i < WINDOW_POINTS; i++) begin
            drive(vdd_v * (WINDOW_LO + (WINDOW_HI - WINDOW_LO) * i / (WINDOW_POINTS - 1)), 0.0);
            settle;
            current = dut.i_pair;
            deviation = (current - i_nom_ua) / i_nom_ua * 100.0;
            if (!(absolute(deviation) <= absolute(i_dev_pct))) i_dev_pct = deviation;
            if (i == 0 || !(dut.well >= well_lo_v)) well_lo_v = dut.well;
            if (i == 0 || !(dut.well <= well_hi_v)) well_hi_v = dut.well;
        end
        drive(vcm, 0.0);
        settle;

        // RESPONSE
        measure_response;
        find_bandwidth;
        if ($value$plusargs("response=%s", response_path)) write_response(response_path);

        // OUTSIDE THE WINDOW
        for (side = 0; side < 2; side++) begin
            drive(vdd_v * (side == 0 ? OUTSIDE_LO : OUTSIDE_HI), 0.0);
            outside_nan[side] = 0;
            for (i = 0; i < $rtoi(OUTSIDE_US * 10.0); i++) begin
                #(100.0);
                if (i == 0) begin
                    window_lo_v[side] = dut.well;
                    window_hi_v[side] = dut.well;
                    out_lo_v[side] = smaller(out_p, out_n);
                    out_hi_v[side] = larger(out_p, out_n);
                end
                if (not_a_number(out_p) || not_a_number(out_n) || not_a_number(dut.well))
                    outside_nan[side]++;
                window_lo_v[side] = smaller(window_lo_v[side], dut.well);
                window_hi_v[side] = larger(window_hi_v[side], dut.well);
                out_lo_v[side] = smaller(out_lo_v[side], smaller(out_p, out_n));
                out_hi_v[side] = larger(out_hi_v[side], larger(out_p, out_n));
            end
            end_well_v[side] = dut.well;
        end

        // RESET
        drive(vcm, 0.0);
        settle;
        reference_p = out_p;
        reference_n = out_n;
        en = 0;
        wait_us(10.0);
        en = 1;
        wait_us(50.0);
        settle;
        reset_error_mv = larger(absolute(out_p - reference_p), absolute(out_n - reference_n)) * 1e3;

        // FIGURES
        $display("gain = %g", gain);
        $display("bw_khz = %g", bw_khz);
        $display("peaking_db = %g", peaking_db);
        $display("vos_mv = %g", vos_meas_mv);
        $display("ocm_v = %g", ocm_v);
        $display("i_dev_pct = %g", i_dev_pct);
        $display("well_lo_v = %g", well_lo_v);
        $display("well_hi_v = %g", well_hi_v);
        $display("settle_us = %g", settle_us);
        $display("pd_out_v = %g", pd_out_v);

        // CHECKS
        report("gain", gain >= GAIN_MIN && gain <= GAIN_MAX,
               $sformatf("%g V/V, limit %g to %g V/V", gain, GAIN_MIN, GAIN_MAX));
        if (bw_khz == bw_khz)
            report("bandwidth", bw_khz >= BW_MIN_KHZ,
                   $sformatf("%g kHz, limit at least %g kHz", bw_khz, BW_MIN_KHZ));
        else
            report("bandwidth", 0, $sformatf("no -3 dB point up to %g kHz, limit at least %g kHz",
                                              tone_hz[tone_count - 1] * 1e-3, BW_MIN_KHZ));
        report("offset", absolute(vos_meas_mv) <= VOS_MAX_MV,
               $sformatf("%g mV, limit at most %g mV", vos_meas_mv, VOS_MAX_MV));
        report("offset_model",
               absolute(vos_meas_mv - vos_mv) <= VOS_MATCH * absolute(vos_mv) + VOS_FLOOR_MV
               && (vos_mv == 0.0 || vos_meas_mv * vos_mv > 0.0),
               $sformatf("%g mV measured against vos_mv %g mV, within 5%% and of its sign",
                         vos_meas_mv, vos_mv));
        report("cm_current", absolute(i_dev_pct) <= I_DEV_MAX_PCT,
               $sformatf("%g%% worst from %g uA over %g to %g VDD, limit %g%%",
                         i_dev_pct, i_nom_ua, WINDOW_LO, WINDOW_HI, I_DEV_MAX_PCT));
        report("cm_well", well_lo_v >= WELL_LIMIT_LO_V && well_hi_v <= WELL_LIMIT_HI_V,
               $sformatf("%g to %g V from VDD over %g to %g VDD, limit %g to %g V",
                         well_lo_v, well_hi_v, WINDOW_LO, WINDOW_HI,
                         WELL_LIMIT_LO_V, WELL_LIMIT_HI_V));
        for (side = 0; side < 2; side++)
            report(side == 0 ? "cm_low_clamp" : "cm_high_clamp",
                   at_clamp(end_well_v[side]) && outside_nan[side] == 0
                   && window_lo_v[side] >= WELL_LIMIT_LO_V && window_hi_v[side] <= WELL_LIMIT_HI_V
                   && out_lo_v[side] >= vss && out_hi_v[side] <= vdd,
                   $sformatf({"at %g VDD the well ends at %g V (clamps %g and %g V) and spans %g ",
                              "to %g V, outputs %g to %g V, %0d samples not finite"},
                             side == 0 ? OUTSIDE_LO : OUTSIDE_HI, end_well_v[side],
                             well_min_v, well_max_v, window_lo_v[side], window_hi_v[side],
                             out_lo_v[side], out_hi_v[side], outside_nan[side]));
        report("powerdown", pd_current_ua == 0.0 && pd_error_v <= PD_TOLERANCE_V,
               $sformatf("pair current %g uA, outputs %g V from the power-down relation",
                         pd_current_ua, pd_error_v));
        report("enable_settle", settle_us <= SETTLE_MAX_US,
               $sformatf("pair current within 10%% after %g us, limit at most %g us",
                         settle_us, SETTLE_MAX_US));
        report("reset", reset_error_mv <= RESET_MAX_MV,
               $sformatf("outputs back within %g mV after en low and high, limit %g mV",
                         reset_error_mv, RESET_MAX_MV));
        report("settled", unsettled == 0,
               $sformatf("%0d operating points left unsettled after %g us, longest %0d us",
                         unsettled, SETTLE_CHUNKS * SETTLE_CHUNK_NS * 1e-3,
                         settle_chunks_max));
        report("unknowns", nan_steps == 0 && unknown_steps == 0,
               $sformatf("%0d steps with a NaN output, %0d with X or Z on en or dut.active",
                         nan_steps, unknown_steps));

        if (checking) begin
            if (failures == 0) begin
                $display("MODEL TEST PASS");
            end else begin
                $display("MODEL TEST FAIL");
                $fatal(0, "%0d model checks failed", failures);
            end
        end
        $finish(0);
    end

endmodule
