First integrator disturbed by the second integrator's virtual ground
====================================================================

After ota2 was cut to its 50 uA budget, the settle bench read 269 to 313 ns at every corner, with the old and the new ota1 alike (312 ns and 311 ns at ss_hot).
y1 reaches 0.03 % of its 25 mV step within 160 ns of PH2 and is then pulled back by about 0.1 mV, which it recovers only near 300 ns.
In the same phase y2 moves by about 290 mV (Cy2d is eight times Ci2), and the ota2 virtual ground is still 3 to 6 mV off between 100 and 200 ns.
As it returns, the charge through Cy2d is drawn from y1, and ota1 can only hold y1 to its own closed-loop output impedance.
The settling row therefore needs the second integrator's virtual ground settled within about 150 ns, or a smaller y1 disturbance through Cy2d, and ota1 alone cannot meet it.
