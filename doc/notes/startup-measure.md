# measurement: start-up time read 3.8 us

tb/tune_startup.sp first read 3.8 us of start-up at tt where the waveform settles at 16.7 us. It marked the samples outside the 1% band with `let outside = abs(...) > 0.01*final`. In the ngspice control language `>` redirects the output of `let` to a file, so the vector held the error itself and not a flag, and the result was the largest product of time and error. The deck now uses the `gt` operator, and it agrees with scripts/startup_post.tcl within one time step.
