# measurement: start-up time read 3.8 us

The tuning loop's first start-up deck read 3.8 us of start-up at tt where the waveform settles at 16.7 us. It marked the samples outside the 1% band with `let outside = abs(...) > 0.01*final`. In the ngspice control language `>` redirects the output of `let` to a file, so the vector held the error itself and not a flag, and the result was the largest product of time and error. That deck, which loaded the loop with a stand-in for the ladder, was later dropped: tb/startup.sp runs the whole filter and leaves the measurement to scripts/startup_post.tcl.
