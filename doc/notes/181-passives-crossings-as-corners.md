# 181 Passives crossings as corners of the block benches

**Symptom.** The passives crossings were first run as the ss and ff corners with `--at res_scale=0.85 --at cap_scale=0.85` and `--at res_scale=1.15 --at cap_scale=1.15`. signoff refused the pump bench with "the deck of bench pump never uses {cap_scale}", and with res_scale alone "never uses {res_scale}".

**Cause.** signoff takes an `--at` setting only for a parameter that the bench's own deck names in braces. The block decks leave res_scale and cap_scale to the cells that they instantiate (bias, charge_pump and the others), so only the vco decks, which scale their loop resistor and ripple capacitor, accept them. Where a deck names the parameter, `--at` does override the corner. The run deck of vco_kv at ss with `--at res_scale=0.85 --at cap_scale=0.85` sets both to 0.85 in both of its parameter blocks, in place of the corner's 1.15.

**Fix.** benches/blocks.toml has two corners of its own, ss_rc_low (ss, 0.665 V, 125 C, both scales 0.85) and ff_rc_high (ff, 0.735 V, -40 C, both scales 1.15), and every bench runs at them with `--corner`. The run deck of the pump at ss_rc_low sets res_scale and cap_scale to 0.85 in both parameter blocks. The vco_kv deck names its band and code settings in braces for the same reason.

**Run.** `signoff sim benches/blocks.toml pump --corner ss --at res_scale=0.85 --at cap_scale=0.85` (refused), `signoff sim benches/blocks.toml pump --corner ss_rc_low`, and `signoff sim benches/blocks.toml vco_kv --corner ss --at res_scale=0.85 --at cap_scale=0.85` with the kv settings, reading each run.sp.
