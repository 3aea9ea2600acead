Trim on the model and on transistors
====================================

.. Written by benches/trim_table.py from the runs of the commands below.

The model bench fits the real-number model to block runs at each corner, searches the trim code on the model and runs the whole core on transistors at that code. The ac bench sweeps the whole core over all 32 codes and picks its own best code. Both restore the temperature coefficient of res_xhigh_po in their copy of the cells, and gm_cmfb is simulated from its extracted layout. A cell reads failed where a run printed no figure.

The runs come from ``make trim``::

    signoff sim signoff/squelch_biquad.toml model ac --corner tt --samples 0 --out /tmp/runs/model/trim/tt
    signoff sim signoff/squelch_biquad.toml model ac --corner ss_cold --samples 0 --out /tmp/runs/model/trim/ss_cold
    signoff sim signoff/squelch_biquad.toml model ac --corner ff_hot --samples 0 --out /tmp/runs/model/trim/ff_hot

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
     - 10122.6
     - 10121.3
     - 0.012
     - 1.213
     - 12
     - 10121.3
     - 1.213
   * - ss_cold
     - 1
     - 9994.7
     - 9994.6
     - 0.001
     - 0.054
     - 1
     - 9994.6
     - 0.054
   * - ff_hot
     - 30
     - 10002.0
     - 10002.7
     - 0.007
     - 0.027
     - 30
     - 10002.7
     - 0.027
