Trim on the model and on transistors
====================================

.. Written by scripts/trim_table.py from the runs of the commands below.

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
     - 13
     - 9904.1
     - 9905.0
     - 0.009
     - 0.950
     - 13
     - 9904.9
     - 0.951
   * - ss_cold
     - 2
     - 9855.1
     - 9850.9
     - 0.043
     - 1.491
     - 2
     - 9851.0
     - 1.490
   * - ff_hot
     - 30
     - 9918.1
     - 9915.6
     - 0.025
     - 0.844
     - 30
     - 9915.5
     - 0.845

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
     - 5010.7
     - 5012.0
     - 0.026
     - 0.241
     - 13
     - 5012.1
     - 0.242
   * - ss_cold
     - 2
     - 4968.3
     - 4966.9
     - 0.029
     - 0.662
     - 2
     - 4966.8
     - 0.664
   * - ff_hot
     - 30
     - 5028.6
     - 5029.8
     - 0.025
     - 0.596
     - 30
     - 5029.9
     - 0.598
