Linearity of the model
======================

.. Written by benches/model_records.py from the runs of the commands below.

We drive the real-number model at its default parameters, which are the fit of the model bench at tt, with a differential tone at its trimmed centre (code 12, 10000 Hz, the nearest whole number of periods in the 20 ms record). Each level settles for 3 ms before the record, and the harmonics are read from its spectrum. Every figure comes from the model.

The cubic term was fitted over 0.2 V of differential input, which the band-pass node reaches at about 55 mVpp in. Rows above that level extrapolate the cubic, and the model has no headroom or tail-current limit, so they say what the model does, not what the circuit does.

At 50 mVpp the model gives -74.6 dBc, and the hd3 bench at tt gives -73.9 dBc on transistors with the same tone level, so the model reads 0.6 dB below the transistors. The model leaves out the buffers, the CMFB pairs and the switch junctions, which the transistors' figure includes.

The runs come from ``make model-linearity``::

    signoff sim signoff/squelch_biquad.toml hd3 --corner tt --samples 0 --out build/model_records/hd3
    python3 benches/model_records.py linearity build/model_records/linearity doc/model_linearity.rst

.. list-table::
   :header-rows: 1

   * - Input (mVpp)
     - Output (mVpp)
     - Gain (dB)
     - HD3 (dBc)
     - HD5 (dBc)
   * - 10
     - 72.8
     - 17.24
     - -102.5
     - -196.7
   * - 20
     - 145.6
     - 17.24
     - -90.5
     - -172.6
   * - 50
     - 364.5
     - 17.25
     - -74.6
     - -140.8
   * - 100
     - 732.2
     - 17.29
     - -62.6
     - -116.6
   * - 200
     - 1485.9
     - 17.42
     - -50.8
     - -92.2
   * - 300
     - 2256.9
     - 17.53
     - -44.4
     - -78.1
   * - 400
     - 2999.7
     - 17.50
     - -40.4
     - -68.9
