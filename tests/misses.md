# Listed misses

Test cases that fail and stay in. Each is marked `xfail(strict=True)`, so CI stays green while it fails and turns red the day it passes, when the entry comes off this list.

| test | what it expects | what happens | why |
|---|---|---|---|
| `tests/test_unit_bench.py::test_transconductance_against_ic_over_vt` | the unit cell's transconductance at 24 GHz within 20% of Ic/VT | about 53% of Ic/VT at typical (11.1 mS against 21.2 mS in the sizing run of `altbeam size designs/k24.toml`) | one npn13G2 finger carries 28.5 ohm of emitter resistance in the kit's card (ihp-sg13g2, changelog entry Unreleased of 2024-10-14), which degenerates gm by 1/(1 + gm·re). Reaching 80% of Ic/VT needs at most about 0.23 mA per finger, where fT at slow_hot falls below 8 f0. The degenerated hand value is held within 20% by `test_transconductance_against_degenerated_hand_value` |
