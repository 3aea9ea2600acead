Linearity of the model
======================

.. Written by model/model_records.py from the runs of the commands below.

We drive the real-number model at its default parameters, which are the fit of the model bench at tt, with a differential tone at its trimmed centre (code 12, 9900 Hz, the nearest whole number of periods in the 20 ms record). Each level settles for 3 ms before the record, and the harmonics are read from its spectrum. Every figure comes from the model.

The cubic term was fitted over 0.2 V of differential input, which the band-pass node reaches at about 50 mVpp in. Rows above that level extrapolate the cubic, and the model has no headroom or tail-current limit, so they say what the model does, not what the circuit does.

At 50 mVpp the model gives -73.9 dBc, and the hd3 bench at tt gives -73.0 dBc on transistors with the same tone level, so the model reads 0.8 dB below the transistors. The model leaves out the buffers, the CMFB pairs and the switch junctions, which the transistors' figure includes.

The runs come from ``make model-linearity``::

    signoff sim signoff/squelch_biquad.toml hd3 --corner tt --samples 0 --out build/model_records/hd3
    python3 model/model_records.py linearity build/model_records/linearity doc/model_linearity.rst

.. list-table::
   :header-rows: 1

   * - Input (mVpp)
     - Output (mVpp)
     - Gain (dB)
     - HD3 (dBc)
     - HD5 (dBc)
   * - 10
     - 80.3
     - 18.09
     - -101.8
     - -195.1
   * - 20
     - 160.6
     - 18.10
     - -89.8
     - -171.0
   * - 50
     - 402.1
     - 18.11
     - -73.9
     - -139.2
   * - 100
     - 807.9
     - 18.15
     - -61.9
     - -115.0
   * - 200
     - 1637.5
     - 18.26
     - -50.2
     - -90.7
   * - 300
     - 2467.3
     - 18.30
     - -44.1
     - -76.9
   * - 400
     - 3231.1
     - 18.15
     - -40.5
     - -68.2
