# DCO bench stops at fast on the early edge of its gain run

With the estimated tank wiring in the DCO level, `make -j3 presets` (commit 141d6e8, extracted core and coarse bank) stopped its fast run with "timestep too small" at 4.065 ns of the second gain run, on the acquisition bank's node `xdco.xacq.acqb1`. That run raises `early` at 4 ns with a 33 ps edge. Short copies of the run stopped at the same edge with and without the estimate, at word 34 and at word 29, and the named node moved between `acqb0`, `acqb1` and `ctl0` with no event on any of them. The design review's stop at the fast-transistor, slow-passive crossing (Review of the third landing, Q8) is the same one.

## Cause

The stop comes from the fine bank's tracking varactors (`XM7` to `XM14` and `XM19` to `XM26`, 0.15 by 0.25 um), not from the acquisition bank. With `rfmode=1` the kit models them with its non-quasi-static PSP (five collocation points), whose channel-charge states are stiff against a 6 ps step once the channel inverts. The ideal `early` step pulls the units' NAND and NOR outputs from `vdrv` to ground in about 25 ps, so the channels invert within a few steps. Under the trapezoidal rule those states then overshoot: an internal flow of `XM7` reached -57 against the -21 it settles at. The Newton iteration then finds no solution at any step size. The node in the message is only the first one in the matrix order that fails the test, which is why it falls on nodes of the acquisition bank near 0 V, where the absolute tolerance of 1 uV is the whole tolerance.

The 6 ns copies (word 34, `hold=0`, fast, ngspice-45 on one thread, branch dco19 at commit 41e747b) gave:

| Change to the copy | Result |
|---|---|
| none | stops at 4.065 ns (`acqb1`) |
| acquisition bank varactors with `rfmode=0` | stops at 4.072 ns |
| 1 fF on every acquisition bank net, 1 or 2 fF on every fine bank driver net, or both | stops at 4.056 to 4.068 ns |
| tracking units alone with `rfmode=0` (also at the crossing's passives) | runs |
| every other fine bank varactor with `rfmode=0` | stops at 4.062 ns |
| scratch copy of the kit's parameters with `swnqs` 0 or 1 | runs (9 stops) |
| Sparse 1.3 instead of KLU, `itl4=100`, `xmu=0.4` | stops |
| `method=gear` | runs |
| trapezoidal at a 3 or 2 ps step | runs |
| `early` as a 100 ps tanh step | stops at 4.139 ns |
| `early` as a 300 ps tanh step | runs |
| `early` through `sg13g2_buf_1`, or `sg13g2_nor2_2` and 10 fF | runs (the latter at word 34 and 29, without the estimate, and at the crossing's passives) |

Wire loads on the banks' nets are not the fix, because loads on every driver net of both banks left the stop in place. Gear integration and the shorter step run, but gear is not used on a frequency deck (at typical it reads the tank 9.4 MHz below a 2 ps trapezoidal run, where a 6 ps trapezoidal run reads 3.6 MHz below), and a 3 ps step would nearly double the bench's time.

## Fix

In the chip, `early` is the sampler's latch output, an `sg13g2_nor2_2` on `vdd`, with the 10 fF of wire that `pll_analog` places on it. The bench drove it from an ideal source instead, and that edge is about seven times as fast as the one the gate gives when it carries the fine bank's twelve inputs. The bench now drives `early` through the same gate and 10 fF. Its rise then takes about 220 ps at fast, and the units' drivers fall in about 60 ps, which the 6 ps trapezoidal step follows without overshoot.

| Run (branch dco19, commit 088d416) | Corner | fmin (GHz) | fmax (GHz) | Least overlap (%) | 3.2 GHz code (band, word) | Tracking unit (kHz) |
|---|---|---|---|---|---|---|
| `make -j3 presets` | typ | 2.902 | 3.689 | 624 | 7, 29 | 13.48 |
| `make -j3 presets` | slow | 2.822 | 3.625 | 474 | 9, 30 | 14.08 |
| `make -j3 presets`, and `signoff sim` of `dco` in both configurations | fast | 2.955 | 3.751 | 903 | 4, 34 | 12.75 |
| `python3 -m trisco.bench benches/dco.sp --corner fast_wcs` | ff, 1.26 V, -40 C, passives wcs | 2.797 | 3.593 | 711 | 10, 30 | 14.60 |

Every figure is from the extracted core and coarse bank with the schematics of the other blocks and the estimated tank wiring. The range runs hold `early` static, so typical and slow read as before. The gain runs moved at typical by 0.14 kHz for the tracking unit and 15 kHz for gear C, and at slow by 15 kHz for gear B. Each gain is the difference of two runs, each with its own step sequence. The loop deck's codes did not change.

The `dco` bench alone also ran through at the other three crossings (`python3 -m trisco.bench benches/dco.sp` with the crossing's name as `--corner`, commit 088d416, on the same netlists):

| Crossing | fmin (GHz) | fmax (GHz) | Least overlap (%) | 3.2 GHz code (band, word) |
|---|---|---|---|---|
| `slow_cold` (ss, 1.14 V, -40 C, passives wcs) | 2.851 | 3.627 | 472 | 8, 31 |
| `fast_hot` (ff, 1.14 V, 105 C, passives bcs) | 2.943 | 3.755 | 733 | 5, 31 |
| `slow_bcs` (ss, 1.14 V, 105 C, passives bcs) | 3.009 | 3.793 | 564 | 3, 32 |

Note that a step of `early` faster than about 100 ps still stops a trapezoidal run at fast. The `gear_steps` and `rail` benches still drive `early` from ideal sources, and the other benches of `make crossings` were not run.
