Model integrator offset taken from the common-mode transient
============================================================

The agree bench at tt read 0.213 % FS against 0.2: the -0.8 FS part on the transistors gave a sinc2 mean of -0.800342 and the model -0.798207 (``make agree``, extracted, with the bias cell's reset divider).
The model's offset1 was +0.0018 a clock, about ten times what the transistors' zero part had shown.

The charges deck leaves reset and clocks five codes at once, while y1's common mode settles by about 150 mV over those clocks.
The fit of the five u1 steps carried the common mode as a linear fourth term, which left one degree of freedom, and the settling does not follow that term, so offset1 took up the rest.
A run with eight clocks at code 4 ahead of the codes showed u1 rising by 0.017 over the first five clocks and then stepping by -0.0002 to -0.0004 a clock wherever the packet was zero.

The charges deck now holds code 4 for six clocks and fits over the five codes after them, and the coupling of the common mode to u1 is read from the six settling clocks.
At tt without mismatch offset1 reads -0.00044 (model bench, ``signoff sim ... model --corner tt --samples 0``), and that run's parameters give a sinc2 mean of -0.800448 for the same 256 clocks, 0.011 % FS from the transistors' -0.800342 of the agree bench's earlier part.
The agree bench itself has not been rerun with the new fit.
