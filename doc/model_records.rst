Model records
=============

The real-number model of LAOTA (module laota in model/laota.sv) is checked by a self-checking
Icarus testbench, laota_tb. It reads the model's parameters from a folder that holds
``laota_params.svh``, one ``localparam real`` per parameter of laota plus the corner's supplies
``vdd_v`` and ``vdd33_v``. The model bench is meant to write that file at each corner from the
corner benches. Two more testbenches record what is too long for CI, THD against amplitude and the
whole source common-mode range.

Parameter set
-------------

Every figure below comes from the model with the parameters that bench model fits at tt from
the cells, with the extracted core in the loop (``make model-test``, which runs ``signoff sim
signoff/laota.toml model --corner tt --samples 0 --out build/model-test`` and writes
build/model-test/spec/model/tt/laota_params.svh). At tt they are a0 of 235, a GBW of 1.86 MHz
and a second pole at 2.12 MHz, outputs limited at 0.051 V above vss and 0.047 V below vdd, the
well's need line at +0.006 V from VDD with a slope of -5.11, clamps at -0.266 and +0.400 V, and a
t_on of 1.69 us. The figures are the model's, not the circuit's.

Self-checking testbench
-----------------------

``make model-tb`` compiles laota_tb against ``$(MODEL_PARAMS)`` (default
``build/model-test/spec/model/tt``) and runs it with ``+check``. It writes the measured response
to ``build/model-tb/model_response.txt``. ``make model-test`` first runs the model bench through
``signoff sim`` and then the testbench.

The sources drive in_p and in_n directly, because the 10 kOhm source resistance is inside the
model. iref sinks 1 uA, and the model steps every 1 ns. One run takes about 10 s.

.. list-table::
   :header-rows: 1

   * - figure
     - how it is measured
     - limit with ``+check``
   * - gain (V/V)
     - settled steps of +-20 mV differential at the source
     - -4.3 to -3.7, the specification's
   * - bw_khz
     - -3 dB from the low-frequency gain
     - at least 200, the specification's
   * - peaking_db
     - largest tone above the low-frequency gain
     - none
   * - vos_mv
     - settled output at VDD/2 over the gain
     - at most 3 mV, the specification's, and within 5% of vos_mv with its sign
   * - ocm_v
     - output common mode at VDD/2
     - none
   * - i_dev_pct
     - worst pair-current deviation from i_nom_ua (signed), 13 points over 0.47 to 0.53 VDD
     - at most 10% in size, the specification's
   * - well_lo_v, well_hi_v
     - lowest and highest well from VDD over the same points
     - -0.35 to +0.5 V, the specification's
   * - settle_us
     - pair current within 10% of its final value after en rises, sampled every 10 ns
     - at most 20 us, the specification's
   * - pd_out_v
     - output common mode with en low and the sources at VDD/2
     - outputs within 1 uV of the model's power-down relation, pair current zero

The other checks hold the model to its own behaviour:

- At 0.2 and 0.8 VDD source common mode the well ends on one of its clamps, stays inside -0.35
  to +0.5 V for 20 us, and both outputs stay finite and between the rails.
- en low for 10 us and high again returns the outputs to within 1 mV of where they were.
- Every operating point settles (output steps below 0.1 uV per microsecond within 60 us).
- No model step after time zero has a NaN on out_p or out_n, or an X or Z on en or dut.active.

A failing check prints ``FAIL name`` with its figure and limit (a low bandwidth prints
``FAIL bandwidth 102.196 kHz, limit at least 200 kHz``). The last line is then
``MODEL TEST FAIL`` and the run ends in ``$fatal``, so vvp exits with 1.

The response file has a ``#`` header and then one line per tone, the frequency in Hz and the gain
in dB, up to the first tone at or above four times the bandwidth.

The bandwidth is measured with a multi-tone stimulus, to avoid one run per frequency. Each tone
is a multiple of 10 kHz, 16 per decade from 10 kHz to 10 MHz (rounded, so the first decade has
fewer), 0.2 mV each with Schroeder phases. After a 30 us lead-in, one 100 us period of the
differential output is correlated with every tone. The stimulus is updated every 10 ns, and the
sinc of that hold is divided out. The -3 dB point is interpolated on 1/abs(H)^2 against f^2,
which is a straight line for a single pole. On the analytic test case (a0 of 1e5, second pole at
1 GHz, where the bandwidth is 0.2 times the GBW of 2 MHz) it gives 400.5 kHz, and 802.3 kHz with
twice the GBW.

Results of ``make model-test`` at tt (MODEL TEST PASS):

.. list-table::
   :header-rows: 1

   * - gain (V/V)
     - bw_khz
     - peaking_db
     - vos_mv
     - ocm_v
     - i_dev_pct
     - well_lo_v, well_hi_v
     - settle_us
     - pd_out_v
   * - -3.906
     - 455.3
     - 0
     - 0.000
     - 0.6040
     - 0.00
     - -0.146, +0.150
     - 1.70
     - 0.600

The transistors give -3.892 and 456.0 kHz in the same bench.

THD against amplitude
---------------------

``make model-thd`` runs laota_thd_tb on the tt parameters and writes
``build/model-records/thd.txt``. A 1 kHz differential sine is scaled by the measured small-signal
gain to each target output amplitude. After 200 us the differential output of one period is
correlated with harmonics 1 to 9. The model steps every 10 ns here, so that a period is 1e5 steps.
The run takes about 25 s.

.. list-table::
   :header-rows: 1

   * - target (Vpp)
     - output (Vpp)
     - THD (dBc)
     - output range (V)
   * - 0.1
     - 0.1000
     - -108.4
     - 0.579 to 0.629
   * - 0.4
     - 0.3999
     - -84.1
     - 0.504 to 0.704
   * - 0.8
     - 0.7994
     - -71.4
     - 0.404 to 0.804
   * - 1.2
     - 1.1979
     - -63.1
     - 0.304 to 0.903
   * - 1.6
     - 1.5940
     - -55.9
     - 0.205 to 1.001
   * - 2.0
     - 1.9841
     - -47.9
     - 0.109 to 1.096

The distortion is third order (12 dB more for twice the amplitude) and comes from the soft limit
of each output, which spans the whole range from 0.051 V to 1.153 V, with the loop's 33.5 dB of
gain against it. The transistors at tt give -84.6 dBc at 0.8 Vpp (bench sine), 13 dB below the
model, because the output stage keeps its gain almost to its limits. The model's THD is
therefore a pessimistic bound and not a figure of the circuit. The specification's -60 dBc is
reached by the model at about 1.35 Vpp.

Common-mode window
------------------

``make model-cm`` runs laota_cm_tb on the tt parameters and writes ``build/model-records/cm.txt``.
The source common mode steps from 0 to VDD by 0.025 VDD. At each point the pair current, the well
and the output common mode are read settled, and the gain comes from settled steps of +-20 mV.
These are DC values, which do not depend on the model's step, so the testbench steps every 10 ns
to let the points where the pair is off settle. Every point settled. The table keeps a selection
of the 41 rows.

.. list-table::
   :header-rows: 1

   * - source CM (VDD)
     - pair current (uA)
     - from nominal (%)
     - well from VDD (V)
     - output CM (V)
     - gain (V/V)
   * - 0
     - 15.56
     - +289
     - +0.400
     - 0.589
     - -3.946
   * - 0.40
     - 4.54
     - +13.4
     - +0.400
     - 0.601
     - -3.911
   * - 0.425 to 0.55
     - 4.00
     - 0.0
     - +0.372 to -0.245
     - 0.602 to 0.606
     - -3.906
   * - 0.575
     - 3.43
     - -14.2
     - -0.266
     - 0.606
     - -3.899
   * - 0.60
     - 2.74
     - -31.4
     - -0.266
     - 0.607
     - -3.889
   * - 0.675
     - 0.68
     - -83.1
     - -0.266
     - 0.609
     - -3.793
   * - 0.70 to 1
     - 0
     - -100
     - -0.266
     - 0.610 to 0.619
     - 0

With the tt parameters the pair current stays at nominal from 0.425 to 0.55 VDD at the sources,
where the well is inside its clamps, and within 10% from about 0.41 to 0.56 VDD. Below, the well
sits on its upper clamp and the current rises by 1.40 times the shortfall per volt. Above, it
sits on the lower clamp and the current falls to zero at 0.70 VDD, where the model's gain drops to
0 and the outputs rest at the output common mode. The model keeps the gain near -3.9 down to a
source common mode of 0 V. It holds no limit on the pair's own headroom, so its figures far
outside the window only show how the model behaves there.

The transistors in bench model's own sweep (0.30 to 0.70 VDD at the sources, tt, extracted core,
``make datasheet`` run) hold within 10% from 0.425 to 0.555 VDD, and give 8.55 uA at 0.30 VDD and
0.99 uA at 0.70 VDD, where the model gives 7.29 and 0 uA. The model's clamps are hard, and the
circuit's knees are soft (the transistors' well reaches +0.377 and -0.257 V at the ends of that
sweep against clamp levels of +0.400 and -0.266 V).
