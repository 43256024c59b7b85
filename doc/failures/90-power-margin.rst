Power margin of 3 %
===================

make typ read 1.935 mW at tt against the 2.0 mW row, with OTA1 at 407 uA (noise1 on the bias cell) against its 350 uA cell target.
OTA1's top sources carried 100 uA each and its sinks 190 uA, 10 uA more than the 180 uA tail, and since every microamp of the cell leaves through the sinks, the sinks set its current.
OTA2's sinks carried 30 uA against a 28 uA tail in the same way.

The tail of OTA1 sets its gm (1.565 mS at ss_hot against 1.5), so it was kept, and the top sources went down to 90 uA (36 fingers) and the sinks to 180 uA (72 fingers), so the sinks now carry exactly the whole tail.
OTA2 went to 12 uA top sources, 24 uA sinks and a 24 uA tail (its CMFB share from 8 to 4 uA).
OTA1 then drew 386.6 uA at tt and 409.4 uA at ss_hot, 20 uA less, with 1.409 uV rms of flicker and 1.565 mS at ss_hot (signoff sim signoff/modulator.toml noise1 --corner ss_hot), and OTA2 51.5 uA past its bias diode at tt (loop2).
Settling read 101.4 ns at tt, 119.3 ns at ss_cold and 80.1 ns at ff_cold in the settle bench, and 99.2 to 138.8 ns (ss_hot) for the drawn core alone (signoff run signoff/int1.toml), and the worst psrr1 seed 118.6 dB at tt.
Together the two cells draw about 32 uA less, which puts the modulator near 1.83 mW at tt by this estimate.
