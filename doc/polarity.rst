Polarity table
==============

The netlists and the model use this one table. Normalized quantities are in
units of VREF = VREFP - VREFN = 50 mV, and the second integrator's scale is
k2 VREF = 200 mV.

============ ============================== ==============================================
Quantity     Normalized                     Nets
============ ============================== ==============================================
x            (VINP - VINN) / VREF           shunt sense lines, after Rin
v            (k - 4) / 4                    k = number of high q1..q8 (D1..D8)
u1           (y1p - y1n) / VREF             y1p is the OTA1 ``outn`` output
y2           -(y2p - y2n) / (4 VREF)        y2p is the OTA2 ``outn`` output
============ ============================== ==============================================

Each integrator's feedback capacitor runs from the virtual ground on the
OTA's ``inp`` to the output ``outn``, which the netlists call ``y1p`` and
``y2p``. With that naming the first integrator is

    u1[n+1] = u1[n] + x[n] - v[n]

in which a high ``q`` puts the DAC unit's p-side bottom plate on VREFP and its
n-side bottom plate on VREFN in phase 2.

The second integrator's branches, seen at y2p - y2n for a step on their
input, are:

============ =========================== ======================= ==============================
Branch       From                        Into                    y2p - y2n
============ =========================== ======================= ==============================
Cx2          vinp (vinn)                 vg2p (vg2n)             -4 times the input step, at once
Cy2d         y1p (y1n), joined in ph1d   vg2p (vg2n)             -8 times the y1 step, in ph1
Cy2s         y1p (y1n), sampled in ph1   vg2n (vg2p), in ph2     -4 times y1 in each phase 2
============ =========================== ======================= ==============================

Cy2d's vg2 plate is joined only while PH1D is high, so its step arrives at the
start of phase 1, before the decision. So +10 mV on y1p - y1n gives -80 mV on
y2p - y2n by the next decision and a further -40 mV in each later clock. In
normalized units

    y2 = x + 2 u1 + z^-1 / (1 - z^-1) u1

and comparator i (threshold t_i = -0.875, -0.625, ..., +0.875 for i = 1 to
8) sets q_i when y2 > t_i. Its signal pair is therefore ``inp = y2n``,
``inn = y2p``, and its reference pair gives refp - refn = 200 mV x t_i
(-175, -125, -75, -25, +25, +75, +125, +175 mV).
