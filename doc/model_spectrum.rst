Long spectrum of the model
==========================

.. Written by benches/model_records.py from the run of the commands below.

We run the real-number model at its default parameters, the fit of the model bench at tt, with a 50 mVpp differential tone at its trimmed centre (code 12, 10000 Hz) for 3 ms of settling and a record of 100 ms. The tone holds a whole number of periods, so the spectrum needs no window and every bin lies 10 Hz from the next. The table lists the largest bins other than DC and the tone. Every figure comes from the model.

The median bin lies at -320.6 dBc, which is the rounding floor of the model's double arithmetic, since the model has no noise.

The run comes from ``make model-spectrum``::

    python3 benches/model_records.py spectrum build/model_records/spectrum doc/model_spectrum.rst

.. list-table::
   :header-rows: 1

   * - Frequency (Hz)
     - Multiple of the tone
     - Level (dBc)
   * - 30000
     - 3.00
     - -74.6
   * - 50000
     - 5.00
     - -140.8
   * - 70000
     - 7.00
     - -210.5
   * - 10010
     - 1.00
     - -239.6
   * - 9990
     - 1.00
     - -239.6
   * - 10020
     - 1.00
     - -245.6
   * - 9980
     - 1.00
     - -245.6
   * - 10030
     - 1.00
     - -249.1
