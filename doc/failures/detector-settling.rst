Detector output settled too slowly
==================================

In the step deck (tone off, then -20 dBm) the output was still 8% of the step from its final value 2 ns after the step at tt, with 50 fF on out, and 8% at ss_hot once that capacitor was cut to 10 fF. The rest came from the 300 fF emitter capacitors charging through the 1.5 kohm emitter resistors, so they were cut to 100 fF, which still grounds the detector's emitter at 140 GHz.
