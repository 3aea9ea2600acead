Trim on the model and on transistors
====================================

.. Written by scripts/trim_table.py from the runs of the commands below.

The model bench fits the real-number model to block runs at each corner in the band of its run, searches the trim code on the model and runs the whole core on transistors at that code in the same band. The ac bench sweeps the whole core over all 32 codes and picks its own best code. Both restore the temperature coefficient of res_xhigh_po in their copy of the cells. gm_cmfb, gm_in, gm_q and both trim arrays are simulated from their extracted layouts, and the other blocks from their schematics. A cell reads failed where a run printed no figure.

The runs come from the model and ac benches of the clean-clone CI run at f55d92c, which ran them in::

    signoff run signoff/squelch_biquad.toml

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
     - 11
     - 10075.2
     - 10056.6
     - 0.185
     - 0.566
     - 11
     - 10056.8
     - 0.568
   * - ss_cold
     - 2
     - 9982.2
     - 9966.8
     - 0.155
     - 0.332
     - 2
     - 9966.7
     - 0.333
   * - ff_hot
     - 25
     - 10047.5
     - 10048.1
     - 0.006
     - 0.481
     - 25
     - 10048.3
     - 0.483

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
     - 4982.6
     - 4977.8
     - 0.095
     - 0.444
     - 12
     - 4977.7
     - 0.446
   * - ss_cold
     - 2
     - 5038.1
     - 5034.1
     - 0.080
     - 0.682
     - 2
     - 5034.2
     - 0.684
   * - ff_hot
     - 26
     - 5008.6
     - 5005.7
     - 0.058
     - 0.114
     - 26
     - 5005.8
     - 0.116
