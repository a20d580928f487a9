# Slack report by library corner

The first report on the routed database stopped with STA-0562, because report_worst_slack in the installed OpenROAD has no -corner option. Its timer calls each corner a scene, and the report commands take -scenes instead. The bench now reads the worst slack with sta::worst_slack_scene on the scene of each corner (setup on slow, hold on fast), and prints a slack only when a timed path lies behind it, since an unconstrained design gives an infinite value.
