Short input pair doubled the first OTA offset
=============================================

To raise gm without more current, the ota1 input pair was tried at 5200u/0.5u, near weak inversion, which gave 2.0 mS and 4.1 pF at ss_hot instead of 1.7 mS and 5.2 pF.
psrr1 over 30 seeds then showed an input offset sigma of 0.98 mV at tt, against 0.5 mV and 0.39 mV for the 1u pair.
The kit's hv pmos mismatch includes an absolute length spread, which weighs twice as much at 0.5u, and the longer sinks were ruled out by a separate run (0.99 mV with the sinks back at 16u).
At equal area a 0.8u pair gave 0.47 mV and a 0.7u pair 0.56 mV.
The pair was kept at 1u length (2600u/1u), which gives 0.37 mV at tt and 0.39 mV at ss_hot.
