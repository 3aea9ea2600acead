Trim on the model and on transistors
====================================

.. Written by benches/trim_table.py from the runs of the commands below.

The model bench fits the real-number model to block runs at each corner in the band of its run, searches the trim code on the model and runs the whole core on transistors at that code in the same band. The ac bench sweeps the whole core over all 32 codes and picks its own best code. Both restore the temperature coefficient of res_xhigh_po in their copy of the cells, and gm_cmfb is simulated from its extracted layout. A cell reads failed where a run printed no figure.

The runs come from ``make trim``::

    signoff sim signoff/squelch_biquad.toml model ac --corner tt --samples 0 --out build/trim/band0/tt
    signoff sim signoff/squelch_biquad.toml model ac --corner ss_cold --samples 0 --out build/trim/band0/ss_cold
    signoff sim signoff/squelch_biquad.toml model ac --corner ff_hot --samples 0 --out build/trim/band0/ff_hot
    signoff sim signoff/squelch_biquad.toml model ac --corner tt --at band=1 --samples 0 --out build/trim/band1/tt
    signoff sim signoff/squelch_biquad.toml model ac --corner ss_cold --at band=1 --samples 0 --out build/trim/band1/ss_cold
    signoff sim signoff/squelch_biquad.toml model ac --corner ff_hot --at band=1 --samples 0 --out build/trim/band1/ff_hot

Band 0 (10 kHz)
---------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Model code
     - Model f0 (Hz)
     - Transistors' f0 at the model code (Hz)
     - Model against transistors (%)
     - Transistors' error from 10 kHz (%)
     - Transistors' own best code
     - Its f0 (Hz)
     - Its error from 10 kHz (%)
   * - tt
     - 12
     - 9924.4
     - 9915.7
     - 0.088
     - 0.843
     - 12
     - 9915.6
     - 0.844
   * - ss_cold
     - 1
     - 9868.4
     - 9865.4
     - 0.030
     - 1.346
     - 1
     - 9865.5
     - 1.345
   * - ff_hot
     - 29
     - 9918.4
     - 9919.1
     - 0.008
     - 0.809
     - 29
     - 9919.0
     - 0.810

Band 1 (5 kHz)
--------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Model code
     - Model f0 (Hz)
     - Transistors' f0 at the model code (Hz)
     - Model against transistors (%)
     - Transistors' error from 5 kHz (%)
     - Transistors' own best code
     - Its f0 (Hz)
     - Its error from 5 kHz (%)
   * - tt
     - 12
     - 5020.2
     - 5017.2
     - 0.059
     - 0.345
     - 12
     - 5017.3
     - 0.346
   * - ss_cold
     - 1
     - 4973.1
     - 4973.1
     - 0.001
     - 0.539
     - 1
     - 4973.0
     - 0.540
   * - ff_hot
     - 29
     - 5030.9
     - 5032.4
     - 0.029
     - 0.647
     - 29
     - 5032.4
     - 0.648
