Linearity of the model
======================

.. Written by model/model_records.py from the runs of the commands below.

We drive the real-number model at its default parameters, which are the fit of the model bench at tt, with a differential tone at its trimmed centre (code 12, 10100 Hz, the nearest whole number of periods in the 20 ms record). Each level settles for 3 ms before the record, and the harmonics are read from its spectrum. Every figure comes from the model.

The cubic term was fitted over 0.2 V of differential input, which the band-pass node reaches at about 50 mVpp in. Rows above that level extrapolate the cubic, and the model has no headroom or tail-current limit, so they say what the model does, not what the circuit does.

At 50 mVpp the model gives -73.8 dBc, and the hd3 bench at tt gives -73.0 dBc on transistors with the same tone level, so the model reads 0.8 dB below the transistors. The model leaves out the buffers, the CMFB pairs and the switch junctions, which the transistors' figure includes.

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
     - -101.7
     - -195.1
   * - 20
     - 160.5
     - 18.09
     - -89.7
     - -171.0
   * - 50
     - 401.9
     - 18.10
     - -73.8
     - -139.1
   * - 100
     - 807.8
     - 18.15
     - -61.8
     - -114.9
   * - 200
     - 1639.1
     - 18.27
     - -50.1
     - -90.6
   * - 300
     - 2473.0
     - 18.32
     - -44.0
     - -76.8
   * - 400
     - 3241.3
     - 18.17
     - -40.4
     - -68.1
