# Shipped settings kept in three places

The register reset words in `trisco_logic`, the C driver's `trisco_default_config` and the model's runs each held their own copy of the loop settings. The reset words and the driver wrote gear A's step as 3 LSB at every corner, while the model chose the step per corner from that corner's bench (4 LSB at slow) and ran with re-centring on, whose trim bank is not built. At slow 3 LSB is 11.7 to 12.4 MHz against the 15.8 MHz handover bound, so the signed-off figures described a configuration that was never shipped.

The settings now live once, in `sw/trisco_defaults.toml`, one value a register field with its reason where it is not obvious. `python3 -m trisco.defaults` writes `rtl/trisco_defaults.svh` (the reset words and field values as localparams, included by `trisco_logic` and the cosimulation wrapper) and `sw/trisco_defaults.h` (the default register words for the driver), and `python3 -m trisco.defaults --check` fails when either is stale. A model runner reads the same values from `trisco.defaults.settings()`, under its own setting names. The include path is given from the repository's root (`rtl/trisco_defaults.svh`), so a tool run elsewhere needs the root as an include folder.

| Field | Shipped | Before |
|---|---|---|
| `step_a` | 5 | 3 |
| `alpha_a` | 2 | 3 |
| `recentre_en` | 0 | 0 in the registers, 1 in the model |

Every other field keeps its former value. The logic bench (`python3 -m trisco.logic`, branch logic19, commit 73172a5) passed all 54 cases and the driver's checks, among them that the driver's defaults equal the registers' reset values, with the three hand-written model parameter files in `tests/cases`. It does not sign off lock time or capture, which the model runs must show with these settings at every corner. A synthesis flow that reads the RTL must give the repository's root as an include folder.
