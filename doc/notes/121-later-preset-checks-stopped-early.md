# 121 Later preset checks stopped at the first check's fb edge

**Symptom.** Every whole-core preset check ran until 0.1 ns after (N + 2) ring periods past the divider's release, 5.3 ns at ratio 20 and 5.7 ns at ratio 10, at about 30 s of CPU a simulated nanosecond. Five of the six runs of the last sign-off run needed a second check and ff, ratio 10, a third. Only the fb edge and the release move that the ten-cycle run starts from need the divider to reach its first fb edge.

**Cause.** The check fits its frequency to the ring edges from 0.6 ns (PRESET_FROM) to the first fb edge. A window that ends earlier gives a lower frequency, because the core is still settling slowly there and the fit's single time constant does not follow that tail. The table gives the frequency of the second check of each run, with its window cut at the time given, against its whole window. It was computed from the kept raw files of the last sign-off run.

| Corner, ratio | 3.0 ns (ppm) | 3.6 ns (ppm) | 4.0 ns (ppm) | 4.4 ns (ppm) | first fb edge (ns) |
|---|---|---|---|---|---|
| tt, 10 | -180.1 | -120.1 | -75.2 | -42.3 | 4.866 |
| tt, 20 | -265.7 | -116.0 | -48.9 | 0.0 | 4.418 |
| ss, 10 | -748.2 | -551.0 | -377.7 | -229.6 | 4.883 |
| ss, 20 | -772.6 | -384.9 | -174.9 | 0.0 | 4.430 |
| ff, 10 | -92.2 | -58.9 | -35.5 | -19.6 | 4.860 |
| ff, 20 | -73.5 | -28.3 | -11.7 | -2.9 | 4.612 |

Correcting a cut window by the first check's own difference between its cut and whole windows still left 4.6 to 12.4 ppm at 4.0 ns (12.4 ppm at ff, ratio 10), because the two checks settle from different codes. Within 5 ppm, a check therefore needs every ring edge up to its first fb edge.

**Fix.** The first check runs as before. Every later check stops 20 ps (PRESET_TAIL) after the first check's fb edge scaled by the first check's frequency over the target, and its window ends at that scaled edge. It takes its fb_first from the first check, scaled by the two checks' frequencies, and the release move of the first check. In the checks of the last sign-off run, the last ring edge of the window came 31 to 63 ps before the fb edge and the next 146 to 366 ps after it, so a window end within 10 ps of the check's own scaled edge holds the same ring edges. A check further off its aim is run again to its own fb edge.

The later checks of the last sign-off run, cut at the new stop, gave the figures below.

| Corner, ratio | Check | Code | Whole window (MHz) | Stop (ns) | Cut window (MHz) | Difference (ppm) | Scaled fb_first against its own (ps) | release_move, own / first (ps) |
|---|---|---|---|---|---|---|---|---|
| tt, 10 | 2 | 2320 | 2499.9451 | 4.886 | 2499.9451 | 0.000 | 0.20 | -141.08 / -141.78 |
| tt, 20 | 2 | 2602 | 5000.0822 | 4.439 | 5000.0822 | 0.000 | 0.17 | -85.53 / -86.39 |
| ss, 10 | 2 | 1731 | 2500.0825 | 4.903 | 2500.0825 | 0.000 | 0.04 | -124.38 / -125.05 |
| ss, 20 | 2 | 1590 | 5000.2396 | 4.451 | 5000.2396 | 0.000 | 0.05 | -70.60 / -71.29 |
| ff, 10 | 2 | 978 | 2500.1305 | 4.881 | 2500.1305 | 0.000 | 0.34 | -144.80 / -145.73 |
| ff, 10 | 3 | 977 | 2499.9185 | 4.881 | 2499.9185 | 0.000 | 0.18 | -144.74 / -145.73 |
| ff, 20 | 2 | 3310 | 5000.1437 | 4.633 | 5000.1437 | 0.000 | 0.31 | 104.93 / 104.26 |

The scaled fb edge moves the start of the ten-cycle run by at most 0.34 ps, and the release move, which places the divider's release half a ck period before its capture edge, by at most 0.93 ps. Each later check now simulates 0.81 to 0.86 ns less, about 15 % of it.

**Run.** The kept raw files preset01.raw to preset03.raw of the last sign-off run at tt, ss and ff, ratios 10 and 20, cut at the new stop and measured by preset_figures of benches/loop.py.
