The two input buffers are identical and equally loaded, but their delay depends on the input edge. In one run ref_in had 100 ps edges and div 30 ps edges, and with the pins aligned the PFD saw ref_in 16 ps late. Trials of the first inverter with NMOS from 0.42 to 1 um moved the delay difference between 20 and 100 ps edges only from 17 to 15 ps at tt.

This is not fixed in the circuit. The pfd bench drives both pins from the same source (50 ps edges behind 100 ohm), so the PFD's own mismatch is measured apart from it, and it prints slow_ref_ps, the error with 200 ps edges on ref_in: -23 to -34 ps over the corners. The loop would settle with that static phase error from the ref_in pin to the div pin, so ref_in must reach the IP with edges as fast as div's, about 50 ps.
