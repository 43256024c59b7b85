Flow report without a slack per corner
======================================

The first cut of the flow's timing script asked for the worst slack at each Liberty corner with
``report_worst_slack -corner slow``, and OpenROAD stopped with STA-0562: in the OpenSTA built into
it, ``report_worst_slack`` takes only ``-max``, ``-min`` and ``-digits``, and reports over all
corners at once.
The script now calls ``sta::worst_slack -corner NAME -max`` (and ``-min``) for each corner and
prints one line a corner, so the figures are the worst of the two and a missing corner fails.
