# 116 Oscillator fit against the first whole-core check

**Symptom.** In the sign-off run at 218ed79 the first whole-core preset check of every loop bench run landed 897 to 1395 ppm above the target, and the fit's frequency at the checked code, moved by Kv to the check's own vctrl, lay 914 to 1435 ppm below the check (fit_error_ppm). Every loop run therefore needed a second check of about 150 s of CPU.

**Cause.** Two parts of the fit account for the gap, and neither is the pump, the OTA or the bias outputs they share. At tt, ratio 20, code 2620 (the first check of that run, 5006.557 MHz, vctrl 2.277 mV over vref), the runs below add the parts of the core to the fit's own deck one at a time. Each was run to 5.07 ns. "Fit window" is the fit's own settled frequency (both outputs from 0.87 to 1.87 ns), and "check window" is the check's (outp from 0.6 ns to the first fb edge, here 0.6 to 5.0 ns), both with the fit's time constant of 0.482 ns. Each step is taken in the check window against the row above unless the row names another.

| Run at code 2620, tt | Fit window (MHz) | Check window (MHz) | Step (ppm) |
|---|---|---|---|
| fit's line (4995.531 MHz) moved by Kv to the check's vctrl | 4999.810 | | |
| ring, ring bias, DAC and bias with the stand-in loads, vctrl at vref | 4995.657 | 4999.099 | |
| as above, band bits from ideal sources as in the loop deck | 4995.613 | 4999.065 | -7 |
| stand-in loads, vctrl 2.277 mV over vref from a source | 4999.921 | 5003.433 | +867 against the first row |
| as above, the pump (disabled) and OTA on vctrl and on the bias outputs, no source | 4999.931 | 5003.443 | +2 |
| vctrl source, the output buffer with its 20 fF root in place of its stand-in | 5002.825 | 5006.325 | +578 against the source row |
| as above, the running divider in place of its stand-in, band bits ideal | 5002.966 | 5006.481 | +31 |
| whole core, first preset check | | 5006.557 | +15 |

The first part is the window. The ring's frequency settles from its start with more than one time constant (per-period means of 5010.9, 5003.2, 5000.7, 5000.0 and 4999.7 MHz in successive 0.5 ns from 1.5 ns, ring alone), so the fit's early window, extrapolated with a single time constant, lands 689 ppm below the check's window on the same waveform. On the first checks of the six loop runs the same two windows (outp alone, because the checks save no outn) differ by -651 to +152 ppm, so the error of the window changes sign and size with the corner and the band. The second part is the output buffer's stand-in, which slows the ring by 578 ppm against the real buffer. The 867 ppm of the vctrl offset give Kv = 1.90 GHz/V against the fitted 1.88 GHz/V, so that term is right within 11 ppm.

**Fix.** None was made. A fit that predicts the first check needs the check's window on its code run, which lengthens it from 1.9 to 3.1 ns to about 4.5 to 4.9 ns, the same window on its far point so that K_dac is not tilted by the window's error, and the real buffer (7 % more CPU a run). With the divider's stand-in kept, the rows above put the fit 46 ppm below the core at tt, ratio 20. The code it would pick is 2603, where the core runs 89 ppm fast, while 2602 gives 16 ppm. With the real divider as well the error falls to 15 ppm, but that run cost 160 s of CPU for 5.07 ns against 95 s without it, so a code run and a far point of that length would cost more than the second check they save. One LSB is 73 ppm at 5 GHz and 81 ppm at 2.5 GHz here, so rounding alone takes up to 41 ppm of the 50 ppm of PRESET_AIM, and the remaining 9 to 14 ppm is below the 15 ppm by which the operating point alone moves the fitted frequency (design note 115). The loop bench keeps its second check.

**Run.** The fit's deck of the tt, ratio 20 loop run at 218ed79 (its header and netlist) at code 2620, run to 5.07 ns with each change of the table, and the first check's raw file of each of the six loop runs, read again with both windows.
