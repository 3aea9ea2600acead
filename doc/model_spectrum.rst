Long spectrum of the model
==========================

.. Written by model/model_records.py from the run of the commands below.

We run the real-number model at its default parameters, the fit of the model bench at tt, with a 50 mVpp differential tone at its trimmed centre (code 12, 9880 Hz) for 3 ms of settling and a record of 100 ms. The tone holds a whole number of periods, so the spectrum needs no window and every bin lies 10 Hz from the next. The table lists the largest bins other than DC and the tone. Every figure comes from the model.

The median bin lies at -324.2 dBc, which is the rounding floor of the model's double arithmetic, since the model has no noise.

The run comes from ``make model-spectrum``::

    python3 model/model_records.py spectrum build/model_records/spectrum doc/model_spectrum.rst

.. list-table::
   :header-rows: 1

   * - Frequency (Hz)
     - Multiple of the tone
     - Level (dBc)
   * - 29640
     - 3.00
     - -73.8
   * - 49400
     - 5.00
     - -139.1
   * - 69160
     - 7.00
     - -208.3
   * - 9870
     - 1.00
     - -239.7
   * - 9890
     - 1.00
     - -239.7
   * - 9860
     - 1.00
     - -245.7
   * - 9900
     - 1.00
     - -245.7
   * - 9850
     - 1.00
     - -249.2
