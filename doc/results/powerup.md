# Power-up and wake of the bias

The power-up bench (benches/powerup.py) simulates the bias cell, the ring
bias, the OTA resistor and the integral DAC at code 2048 on transistors, with
the ring's four stages at band 6 held at one state as the load of pbias and
nbias. Every supply ramps from 0 to vdd in 100 ns. The codes, stby, the
stages' stop and the DAC's en come from sources with 20 ps edges, and the
OTA resistor runs throughout, as in pll_core. The final values come from an
operating point of the same netlist at the full supply. After 160 us the
bench asserts stby for 1 us and releases it. Every figure is from the
schematic.

## 1 Runs

The runs are listed in the following table. Each came from a working
configuration with the same bench entry that signoff/gorelock.toml now holds
(powerup, no row reads it), which make powerup runs at the three corners. Every run used the bench of b05e52e and the cells of a018baf.

| Corner | Command | Commit | CPU (s) |
|---|---|---|---|
| tt, 0.7 V, 25 C | `signoff sim -j 1 build/h1/powerup.toml powerup --corner tt --out build/h1/powerup_tt` | a018baf | 61 |
| ss, 0.665 V, 125 C | `signoff sim -j 1 build/h1/powerup.toml powerup --corner ss --out build/h1/powerup_ss` | a018baf | 91 |
| ff, 0.735 V, -40 C | `signoff sim -j 1 build/h1/powerup.toml powerup --corner ff --out build/h1/powerup_ff` | a018baf | 89 |

## 2 Settling after power-up

The times in the following table are counted from the end of the supply
ramp. The ring current is the current of the held stages, which follows the
sum current of the ring bias. Its settling time is the last time at which it
lies more than 100 ppm from the operating point. nbfilt and ngate are the
filtered gates of the base mirror and of the DAC's sources, each to 100 ppm
of its own level. The wait is the ring's settling time with a quarter added,
in reference cycles of 4 ns.

| Figure | tt | ss | ff |
|---|---|---|---|
| ring current within 100 ppm (us) | 80.4 | 99.7 | 61.2 |
| nbfilt within 100 ppm (us) | 20.8 | 28.2 | 14.7 |
| ngate within 100 ppm (us) | 78.2 | 101.4 | 58.0 |
| wait with a quarter added (cycles) | 25,137 | 31,155 | 19,139 |

The DAC's source filter sets the wait at every corner, and the longest is
31,155 cycles (125 us) at ss. The base filter of the ring bias alone settles
within 30 us. The sequencer waits 64 cycles (BIAS_SETTLE) at present, so the
band search would start about 100 us too early at ss (design note "Power-up
wait set by the bias filters").

## 3 Draw

The supply currents at the operating point are given in the following
table.

| Supply current (uA) | tt | ss | ff |
|---|---|---|---|
| bias | 13.5 | 13.2 | 14.8 |
| ring bias | 323.7 | 301.1 | 370.1 |
| integral DAC | 126.3 | 113.4 | 145.4 |
| bias, ring bias and DAC | 463.4 | 427.7 | 530.3 |
| OTA resistor | 12.0 | 14.2 | 11.2 |
| held stages (ring current) | 1463 | 1310 | 1712 |

## 4 Restart after standby

After 1 us of standby pbias has risen and nbias has fallen by the amounts
in the following table. The restart times are counted from the release of
stby, to 1 mV of the levels before standby and to 1 % of the ring current
before standby. The last two rows give nbfilt and the ring current 30 ns
after wake against their values before standby. The base filter's kick at
the standby edges is returned by Ccomp, and what remains of the ring's error
comes from the DAC and from slower nodes that were not split further.

| Figure | tt | ss | ff |
|---|---|---|---|
| pbias / nbias shift in standby (mV) | +257 / -223 | +229 / -189 | +263 / -236 |
| pbias within 1 mV (ns) | 1.56 | 1.77 | 0.74 |
| nbias within 1 mV (ns) | 1.52 | 1.68 | 0.75 |
| ring current within 1 % (ns) | 1.73 | 1.80 | 1.01 |
| largest move of vctrl after standby (mV) | 1.31 | 0.87 | 1.71 |
| base filter node 30 ns after wake (uV) | -0.3 | -4.2 | +9.6 |
| ring current 30 ns after wake (ppm) | -153 | -321 | +603 |

The restart is set by the DAC. Its output sources about 34 uA into the
summing node for the first 0.3 ns after wake at tt and reaches 97.7 % of its
current only after 2 ns. In a scratch copy of the tt deck with the DAC's en
held high through standby, pbias came within 1 mV of its level 0.25 ns after
wake and stayed there from 0.76 ns, so the ring bias alone restarts within
the 0.3 to 1 ns planned (design note "Restart after standby set by the
DAC").

## 5 Not run

The bench was not run at the four crossings, and its ring current is that of
held stages, not of a running ring. The wake after a standby of more than
1 us was not simulated here, and the controls come from sources and not from
the logic's drivers.
