Trim on the model and on transistors
====================================

.. Written by benches/trim_table.py from the runs of the commands below.

The model bench fits the real-number model to block runs at each corner, searches the trim code on the model and runs the whole core on transistors at that code. The ac bench sweeps the whole core over all 32 codes and picks its own best code. Both restore the temperature coefficient of res_xhigh_po in their copy of the cells, and gm_cmfb is simulated from its extracted layout. A cell reads failed where a run printed no figure.

The runs come from ``make trim``::

    signoff sim signoff/squelch_biquad.toml model ac --corner tt --samples 0 --out build/trim/tt
    signoff sim signoff/squelch_biquad.toml model ac --corner ss_cold --samples 0 --out build/trim/ss_cold
    signoff sim signoff/squelch_biquad.toml model ac --corner ff_hot --samples 0 --out build/trim/ff_hot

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
     - 10004.1
     - 9996.4
     - 0.077
     - 0.036
     - 12
     - 9996.4
     - 0.036
   * - ss_cold
     - 1
     - 9960.4
     - 9959.2
     - 0.012
     - 0.408
     - 1
     - 9959.0
     - 0.410
   * - ff_hot
     - 29
     - 9991.5
     - 9993.4
     - 0.018
     - 0.066
     - 29
     - 9993.3
     - 0.067
