# 115 Oscillator fit CPU

**Symptom.** The sign-off run at 218ed79 took 222.8 CPU-minutes against 200. The oscillator fit runs in 14 of its bench runs. It took about 75 s of each loop run's 125 s fit (one ratio) and 135 to 149 s of each model run's 196 s (both ratios). The aim was a cut of at least 35 % with every fitted figure kept within the same band, 2 LSB of code, 20 ppm of frequency, 1 % of K_dac and Kv, and 5 % of the time constant.

**Cause.** Each oscillator run is an operating point followed by a transient at a 2.5 ps step. An `acct` run of the code deck of the model run at tt, ratio 20 (1.87 ns), gave the split below.

| Part of one run, tt, ratio 20 | Newton iterations | CPU (s) |
|---|---|---|
| operating point (plain Newton attempt, then dynamic gmin stepping) | 990 | 7.8 |
| transient, 755 time points | 3117 | 20.5 |

The plain Newton attempt failed in all 30 oscillator runs of the sign-off run. In the transient 88 % of the time goes to loading the devices, of which the DAC holds 298 of about 585. A loop run makes two runs (the guess run, 2.0 to 2.4 ns, and the code run, 1.8 to 3.1 ns) and four bias points. A model run makes the two-segment guess run (3.8 ns), a code run for each ratio and eight bias points. Each bias point took about 1.8 s of gmin stepping.

The lengths of the runs cannot be cut within the tolerances. At tt, ratio 20, 5 % of the time constant moves the settled frequency of the code run by 380 ppm. The time constant is fitted on the outp edges of the guess run from 0.6 ns to the end of its first segment, on a grid of 2.5 % steps, so that stretch must stay as it is. The kept raw files of the six loop runs, read again with shorter windows, gave the following.

- A first segment of 0.8 + 0.8 ns or 1.0 + 0.6 ns in place of 1.0 + 1.0 ns moved the time constant by +5.1 % at every corner and the code by up to 4 LSB.
- Code windows of 1.0 ns at ratio 10 and 0.8 ns at ratio 20 moved the frequency by -20 to +30 ppm and the code by 1 to 2 LSB. Windows of 1.2 and 0.9 ns moved the frequency by up to 74 ppm.
- In the model runs, a far point window of 1.0 ns after the band switch in place of 1.4 ns moved the far point by -474 to -735 ppm, which is about 1 % of K_dac.

The step cannot be lengthened either (design notes 77 and 108). Solver settings were tried on the same deck. The table gives the Newton iterations of the operating point and the change of the settled frequency against the present settings.

| Setting, tt, ratio 20 code deck | Operating point iterations | Frequency change (ppm) |
|---|---|---|
| default solver, plain Newton attempt first (present) | 990 | |
| plain Newton attempt skipped (noopiter) | 900 | +0.2 |
| KLU | 720 | +0.1 |
| KLU, noopiter | 620 | +0.1 |
| KLU, noopiter, source stepping | 330 | +14.5 (+15.2 on the ratio 10 deck) |
| KLU, noopiter, gmin ramp of 100 a step | 445 | +0.2 (+14.8 on the code deck of the loop run) |
| every node set from the operating point of another code | 1000, after gmin stepping | |

Source stepping stopped 83 uV from the gmin-stepping point in the ring bias (vmir), inside Newton's tolerance. A gmin-stepping point found with reltol at 1e-5 agreed with the present point within 25 nV on isum, pbias, nbias, vmir and nbfilt, so the present point is the converged one and the settled frequency follows such offsets by about 15 ppm. KLU diverged at the operating point of the ff guess run at -40 C. Source stepping, with or without KLU, had not finished the bias points at ff after two minutes. KLU on the transient alone, started from a separate operating point held by `.ic`, cost 23.0 s against 23.3 s. Tolerances of abstol 0.1 nA, vntol 10 uV or reltol 0.002 changed the transient iterations by under 3 %, and bypass changed nothing.

**Fix.** Two changes keep every figure.

1. The plain Newton attempt is skipped (noopiter) in the oscillator runs and the bias points.
2. The two code points of the summing node, from which Kv is scaled, are read from the operating points of the runs that measured those codes, where vctrl sits at vref as in the bias deck. The bias deck keeps only the two vctrl points at the chosen code.

The fit of the loop bench at each corner and ratio of the sign-off run was run as committed at bc4b3f2 and with the fix, side by side on the shared machine, from the same header and netlist. The figures of bc4b3f2 matched the parameters.json files of 218ed79 exactly. The table gives the CPU of each and the change of each figure.

| Corner | Ratio | CPU before (s) | CPU after (s) | CPU change (%) | Band | Code | Frequency (ppm) | K_dac (%) | Kv (%) | tau (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 10 | 84.6 | 79.0 | -6.5 | 2 | 2347 | -0.02 | 0.000 | +0.008 | 0 |
| tt | 20 | 76.4 | 72.8 | -4.7 | 6 | 2632 | +0.06 | 0.000 | -0.012 | 0 |
| ss | 10 | 72.7 | 71.2 | -2.0 | 1 | 1760 | +0.28 | 0.000 | -0.007 | 0 |
| ss | 20 | 75.6 | 70.7 | -6.5 | 6 | 1621 | +0.22 | 0.000 | +0.003 | 0 |
| ff | 10 | 80.2 | 75.2 | -6.3 | 3 | 1003 | +0.16 | 0.000 | +0.004 | 0 |
| ff | 20 | 82.9 | 71.6 | -13.6 | 6 | 3333 | +0.39 | +0.001 | +0.014 | 0 |

The six fits took 440.6 s against 472.4 s, 6.7 % less. The fit of the model bench at tt (both ratios, from the header and netlist of its run at 218ed79) took 111.0 s against 128.2 s, 13.4 % less, because it saves four bias points and makes three runs. Its bands and codes were unchanged, its frequencies moved by +0.21 and +0.23 ppm, and K_dac and Kv by under 0.001 %. Both fall well short of the 35 % sought. With the run lengths and the operating point method fixed by the tolerances, what is left to cut is under 10 %. A larger cut needs a looser tolerance on the fitted frequency, which at present moves by 15 ppm with the operating point's own convergence, or a fit whose result depends less on the time constant.

**Run.** `acct` runs of the kept decks of 218ed79 (model, tt, ratio 20 code deck and the loop decks at tt and ff, ratio 20) with each setting, operating points alone with every node saved, and `gorelock.fit.oscillator_fit` on the header and netlist of each loop run and of the tt model run of 218ed79, once as committed at bc4b3f2 and once with the fix, two at a time. `signoff sim signoff/dev-model.toml model --corner tt` with the fix gave cpu_oscillator_s of 118.8 s, and 122.8 s at wire_cap 3e-16, against 147.3 and 138.4 s in the sign-off run at 218ed79 under another load, with the same bands and codes, and its bandwidth, margin, pulse-area and settling rows met.
