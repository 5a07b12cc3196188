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

The model bench does not exist yet, so no parameters from the corner benches were available for
these records. Every figure below comes from the model with the typical test case
(tests/cases/model/typical). Its values are set by hand near the schematic at tt (a0 of 1000, GBW
of 2 MHz, second pole at 6 MHz, offset 0, well clamps at -0.27 and +0.40 V from VDD, t_on of
1.7 us, 1.2 V and 3.3 V supplies). They are not extracted from transistors, and none of these
figures says anything about the circuit. The records must be run again once the model bench
writes ``build/model-test/spec/model/tt``.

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

Results of ``make model-tb MODEL_PARAMS=tests/cases/model/typical`` (MODEL TEST PASS):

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
   * - -3.980
     - 430.5
     - 0
     - 0.000
     - 0.6041
     - 0.00
     - -0.185, +0.175
     - 1.70
     - 0.600

``make model-test`` was not run to the end. Its first step stops with "there is no bench model",
because the model bench is not in this tree.

THD against amplitude
---------------------

``make model-thd MODEL_PARAMS=tests/cases/model/typical`` runs laota_thd_tb and writes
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
     - -112.7
     - 0.579 to 0.629
   * - 0.4
     - 0.4000
     - -88.3
     - 0.504 to 0.704
   * - 0.8
     - 0.7998
     - -75.2
     - 0.403 to 0.803
   * - 1.2
     - 1.1991
     - -66.0
     - 0.303 to 0.902
   * - 1.6
     - 1.5971
     - -56.0
     - 0.202 to 1.000
   * - 1.8
     - 1.7930
     - -45.4
     - 0.155 to 1.045
   * - 2.0
     - 1.9388
     - -25.4
     - 0.150 to 1.050

The distortion is third order below the swing (12 dB more for twice the amplitude). It comes
from the soft limit of each output, which runs from 0.15 V to 1.05 V. Past 1.6 Vpp the outputs
reach that limit, and at 2.0 Vpp the output is 3% short of its target. The typical test case
gives -75.2 dBc at the specification's 0.8 Vpp, against -84.6 dBc from the transistors at tt, so
its soft limit is not fitted to the circuit.

Common-mode window
------------------

``make model-cm MODEL_PARAMS=tests/cases/model/typical`` runs laota_cm_tb and writes
``build/model-records/cm.txt``. The source common mode steps from 0 to VDD by 0.025 VDD. At each
point the pair current, the well and the output common mode are read settled, and the gain comes
from settled steps of +-20 mV. These are DC values, which do not depend on the model's step, so
the testbench steps every 10 ns to let the points where the pair is off settle. Every point
settled. The table keeps a selection of the 41 rows.

.. list-table::
   :header-rows: 1

   * - source CM (VDD)
     - pair current (uA)
     - from nominal (%)
     - well from VDD (V)
     - output CM (V)
     - gain (V/V)
   * - 0
     - 19.56
     - +389
     - +0.400
     - 0.506
     - -3.991
   * - 0.40
     - 5.17
     - +29.3
     - +0.400
     - 0.584
     - -3.982
   * - 0.425
     - 4.27
     - +6.8
     - +0.400
     - 0.589
     - -3.981
   * - 0.45 to 0.525
     - 4.00
     - 0.0
     - +0.295 to -0.155
     - 0.594 to 0.609
     - -3.980
   * - 0.55
     - 3.79
     - -5.2
     - -0.270
     - 0.614
     - -3.980
   * - 0.60
     - 1.99
     - -50.2
     - -0.270
     - 0.624
     - -3.972
   * - 0.65
     - 0.19
     - -95.2
     - -0.270
     - 0.634
     - -3.910
   * - 0.675 to 1
     - 0
     - -100
     - -0.270
     - 0.639 to 0.702
     - 0

With these parameters the pair current stays at nominal from 0.43 to 0.54 VDD, where the well
is inside its clamps, and within 10% from 0.42 to 0.56 VDD. Below, the well sits on its upper
clamp and the current rises without bound, by 1.5 times the shortfall per volt. Above, it sits on
the lower clamp and the current falls to zero at about 0.655 VDD, where the model's gain drops to
0 and the outputs rest at the output common mode. The model keeps the gain
near -3.98 down to a source common mode of 0 V. It holds no limit on the pair's own headroom,
so its figures outside the window only show how the model behaves there.
