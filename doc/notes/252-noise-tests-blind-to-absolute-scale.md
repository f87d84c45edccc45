# 252 Noise tests blind to the absolute scale

**Symptom.** One-line changes to the jitter estimate in a copy passed every noise test. The oscillator densities divided by f squared instead of omega squared, 2 pi dropped from the ripple node's s, the /2 dropped from the edge and sampler sigmas, the sign of the sum probe of the stage deck flipped, the 2 dropped from the edge density and the outn ISF taken at the outp phase all went through.

**Cause.** No test followed a known source through to the output density, and pytest.approx adds an absolute tolerance of 1e-12 unless told otherwise. Timing densities (s^2/Hz), rms jitters (s) and current densities (A^2/Hz) all lie far below it, so comparisons such as the bias density against 6.4e-15 passed for any value.

**Fix.** Every comparison in the noise tests has an absolute tolerance of zero. Known-answer tests were added for a sinusoidal ISF with white current against Hajimiri and Lee ("A general theory of phase noise in electrical oscillators", section on white noise), flat vctrl noise fed as ring bias noise and as a pump current v/R, a drawn white-FM random walk against S_y tau / 2, white edge noise at the reference rate, and the stage deck run by ngspice with a resistor across outp and outn, which cancels in the sum run. The estimate itself met every one of them, so noise.py is unchanged. Kv is fitted in Hz/V, so the ring bias share of 5.23 ps at ss stands. Dividing by f squared would have raised it by 2 pi, to about 33 ps.

**Run.** `python3 -m pytest -q tests/test_noise.py` (50 tests), with each change applied in turn to a copy of noise.py.
