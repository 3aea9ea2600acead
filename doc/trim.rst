Trim on the model and on transistors
====================================

.. Written by scripts/trim_table.py from the runs of the commands below.

The model bench fits the real-number model to block runs at each corner in the band of its run, searches the trim code on the model and runs the whole core on transistors at that code in the same band. The ac bench sweeps the whole core over all 32 codes and picks its own best code. Both restore the temperature coefficient of res_xhigh_po in their copy of the cells. gm_cmfb, gm_in, gm_q and both trim arrays are simulated from their extracted layouts, and the other blocks from their schematics. A cell reads failed where a run printed no figure.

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
     - 9881.9
     - 9872.0
     - 0.100
     - 1.280
     - 11
     - 10100.1
     - 1.001
   * - ss_cold
     - 1
     - 9964.1
     - 9938.0
     - 0.263
     - 0.620
     - 1
     - 9937.8
     - 0.622
   * - ff_hot
     - 28
     - 10020.3
     - 10021.8
     - 0.014
     - 0.218
     - 28
     - 10021.9
     - 0.219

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
     - 5004.1
     - 4999.6
     - 0.089
     - 0.008
     - 12
     - 4999.6
     - 0.008
   * - ss_cold
     - 1
     - 5025.5
     - 5016.8
     - 0.174
     - 0.336
     - 1
     - 5016.9
     - 0.338
   * - ff_hot
     - 29
     - 4995.3
     - 4995.4
     - 0.003
     - 0.091
     - 29
     - 4995.4
     - 0.092
