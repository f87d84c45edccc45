# 23 Sampler delay measured on the power-up edge

**Symptom.** At ff, benches/sampler.sp printed clk_to_q_ps = -4839.6, while tt and ss gave 40.9 and 57.6 ps. The offset at ff was correct (0.007 ps).

**Cause.** The SR latch has no reset, so its operating point at time zero may hold either state. At ff it came up with early high, so the first falling and rising crossings of early were the clearing edge at 1 ns and the power-up settling, not the responses to the test edges at 5 and 9 ns.

**Fix.** The rising delay is measured after 4 ns and the falling delay after 8 ns, so only the test edges are timed. The cell is unchanged, because the first reference edge overwrites the power-up state with a real decision.

**Run.** `signoff sim signoff/dev-bso.toml sampler --corner ff`.
