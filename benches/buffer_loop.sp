* buffer_loop: loop gain of out_buffer as a unity-gain follower into 2 pF
.include benches/buffer_loop.inc
.end
