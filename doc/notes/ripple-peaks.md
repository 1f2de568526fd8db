# measurement: ripple peaks between frequency points

The first ripple measurement refined each passband extreme with a parabola through three points. On the prototype scaled to 4 MHz it overshot the peaks by 6.5 mdB and read 0.2118 dB, where the design ripple is 0.2000 dB. A local cubic through four points reads 0.2065 dB, of which 5 mdB is the edge ratio of 0.935 against the prototype's 0.93463.

The same case showed that the point density matters: at 50 points a decade the prototype reads 0.2207 dB, and at 20 points the edge reads about 1% low. The AC benches therefore sweep 100 points a decade.
