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
     - 10110.7
     - 10103.4
     - 0.072
     - 1.034
     - 12
     - 10103.5
     - 1.035
   * - ss_cold
     - 2
     - 9908.9
     - 9890.4
     - 0.187
     - 1.096
     - 2
     - 9890.4
     - 1.096
   * - ff_hot
     - 29
     - 9998.4
     - 10000.9
     - 0.024
     - 0.009
     - 29
     - 10000.9
     - 0.009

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
     - 13
     - 4988.1
     - 4984.1
     - 0.080
     - 0.319
     - 13
     - 4984.0
     - 0.320
   * - ss_cold
     - 2
     - 4999.2
     - 4993.8
     - 0.107
     - 0.123
     - 2
     - 4993.8
     - 0.124
   * - ff_hot
     - 30
     - 4993.2
     - 4994.8
     - 0.032
     - 0.105
     - 30
     - 4994.8
     - 0.104
