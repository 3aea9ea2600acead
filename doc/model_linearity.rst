Linearity of the model
======================

.. Written by benches/model_records.py from the runs of the commands below.

We drive the real-number model at its default parameters, which are the fit of the model bench at tt, with a differential tone at its trimmed centre (code 12, 10100 Hz, the nearest whole number of periods in the 20 ms record). Each level settles for 3 ms before the record, and the harmonics are read from its spectrum. Every figure comes from the model.

The cubic term was fitted over 0.2 V of differential input, which the band-pass node reaches at about 54 mVpp in. Rows above that level extrapolate the cubic, and the model has no headroom or tail-current limit, so they say what the model does, not what the circuit does.

At 50 mVpp the model gives -74.7 dBc, and the hd3 bench at tt gives -74.0 dBc on transistors with the same tone level, so the model reads 0.7 dB below the transistors. The model leaves out the buffers, the CMFB pairs and the switch junctions, which the transistors' figure includes.

The runs come from ``make model-linearity``::

    signoff sim signoff/squelch_biquad.toml hd3 --corner tt --samples 0 --out /tmp/runs/model/records/hd3
    python3 benches/model_records.py linearity /tmp/runs/model/records/linearity doc/model_linearity.rst

.. list-table::
   :header-rows: 1

   * - Input (mVpp)
     - Output (mVpp)
     - Gain (dB)
     - HD3 (dBc)
     - HD5 (dBc)
   * - 10
     - 74.0
     - 17.39
     - -102.7
     - -197.0
   * - 20
     - 148.1
     - 17.39
     - -90.6
     - -172.9
   * - 50
     - 370.7
     - 17.40
     - -74.7
     - -141.1
   * - 100
     - 744.8
     - 17.44
     - -62.7
     - -116.9
   * - 200
     - 1511.2
     - 17.57
     - -51.0
     - -92.5
   * - 300
     - 2291.7
     - 17.66
     - -44.6
     - -78.5
   * - 400
     - 3035.3
     - 17.60
     - -40.7
     - -69.3
