squelch-biquad loop gain of the drawn out_buffer as a unity-gain follower into 2 pF

* The bias generator is judged in the main configuration. Here its schematic is the fixture
* that sets the buffer's tail current.
.include cells/bias_gen.spice
.include benches/buffer_loop.inc
.end
