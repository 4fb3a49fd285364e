# Loop model

The loop model runs the logic core (`rtl/`) unchanged inside real-number SystemVerilog models of the analog blocks, one model a file under `model/sv/`. Every model reads its figures from a parameter file of the corner, so the same build serves every corner. Verilator compiles it into one binary, and `trisco/model_run.py` runs that binary once for each figure and case and prints the results.

The analog world is event-driven. The DCO's phase, in cycles, is integrated in closed form from one event to the next (a reference edge, a decision, a code step), so no DCO edge is simulated. The divider wakes every fourth DCO cycle and the TDC and sampler once a reference cycle. A run of 100 us takes about 0.1 s of CPU, and the whole runner about 30 s at one corner.

| Model | File | Behaviour |
|---|---|---|
| DCO | `dco_model.sv` | f = f_band[band] + k_acq (acq - 32) + k_trim trim + drift + (centre_gear_b -/+ k_gear_b/2) gear B + (centre_gear_c -/+ k_gear_c/2) gear C + (centre_track -/+ k_track/2) units (early/late) + k_vfine (vfine - dac_mid) + push_ripple ripple(push_phase) |
| DAC | `dac_model.sv` | each code step starts an exponential towards dac_mid + dac_lsb (code - 8) with tau_dac |
| Divider | `divider_model.sv` | Johnson state steps every fourth DCO cycle, div_delay late; its top bit is the divide-by-32 output |
| TDC | `tdc_model.sv` | mid-tread, code = sign(dt) min(3, floor(abs(dt)/tdc_step + 1/2)), dt from the reference edge to the nearest divider edge |
| Sampler | `sampler_model.sv` | decides early when the DCO has passed its rising zero crossing at the edge + ref_path_sens ripple(ref_path_phase) + sampler_offset + sampler_noise n; shows it sampler_delay later |
| Ripple | `ripple_model.sv` | amplitude sin(2 pi f t) on vdd; ripple(phase) is the same wave advanced by phase degrees |
| Reference | `reference_model.sv` | edge n at n/f_ref + a sin(2 pi f_m n/f_ref); can stop for a number of edges |
| Parameters | `model_params.sv` | reads the parameter file; a missing, repeated or unknown name or a value that is not a number is fatal |
| Harness | `loop_harness.sv` | the core or the IP's top (`trisco_logic`) with the models, a trace line a reference cycle |
| Driver | `loop_driver.c` | the C driver (`sw/trisco_driver.c`) on the top's APB bus through Verilator DPI |
| APB master | `apb_master.c` | runs a C driver on its own stack and moves the APB pins one `pclk` edge a DPI call, for this harness and the logic testbench |

Each gear and tracking varactor rests at half its capacitance while its gear is off, so f_band is the gear-off frequency and an enabled gear steps -/+ k/2 about the frequency that the loop held before it. The centre terms carry whatever the circuit's runs measure of the middle of early and late less the gear-off frequency (about 0 with the half-capacitance rest, -k/2 for a varactor that moves on early decisions only), so the model steps as the measured circuit does.

The models state their assumptions as assertions: the DCO stays within the span its figures were fitted over (the coarse bands with the whole acquisition bank either side), at most 8 tracking units and a trim code within its bank, the divider delay under four DCO cycles, the modulation shallower than a reference period, and the DAC history long enough for the DCO's integral. The harness also fails a run when `lock` is high with the phase more than a quarter of a DCO cycle from the decision point, or when the modulator's input leaves its stable range in the gears or tracking.

## Lock from the IP's reset

The lock time runs through `trisco_logic` as the product starts. `presetn` is released 25 ns into the run, and the C driver then runs `trisco_open` and `trisco_power_up` with `trisco_default_config` over APB at a `pclk` of 100 MHz, as a PHY's register bus would clock it. The driver pauses 100 `pclk` cycles between polls, which moves no figure because `lock` is read at the pin. The bias starts when the driver writes CTRL's bias enable. The reference buffer's output and the DCO stay off until `bias_start` later, the time that the model bench's bias run takes from the enable to the DCO and CML tails within 3 % of their final currents. The logic's own `rst_warm`, its 16 warm cycles and the CTRL word's crossing then follow in the RTL. The run prints the settings that the core acts on once enabled, and the runner fails a start whose settings differ from the shipped ones.

Eight starts spread the DCO's phase over a divided period and `pclk`'s phase over a reference period, each with its own noise seed. The figure is the worst start from the release of `presetn` to `lock`, and each start prints its split over the core's states: start (up to band search, the bias start-up and the warm cycles included), band search, acquisition, gear A, gear B, gear C and tracking up to `lock`.

Every run takes the shipped settings from `trisco.defaults`, the source of the registers' reset values and the C driver's defaults, and the runner prints them. A case that starts from stored codes keeps the corner's band, word and integrator, as a stored-code relock does, with every coefficient shipped. Only the re-centring case sets another value, and it says so: it enables re-centring, which ships off because the trim bank is not in the schematics, and sets its ratio 10 % off the corner's own.

## Running it

Build the binary, then run every figure and case at one corner:

```
make model
make model-run PARAMS=tests/cases/model_params_typ.txt OUT=build/model/run-typ
```

`make model-run` calls `python3 -m trisco.model_run --params FILE --dir DIR`, which you can also run yourself. `model/sv/run.py` takes the same arguments, builds the binary first and prints the figure names without the `model.` prefix (`--prefix` sets it), so that a bench's `name = number` parser reads them. `--only lock_time,bb_bw` runs a subset (the names are lock_time, acquisition, bb_bw, sij, step, capture, gear_entry, timeout, recentre, threshold, relock, edge, divided_edge, gear_b_residual, harmonic and gear_step) and `--binary PATH` runs another build. The runner keeps each run's command and log in the run folder, and its trace (CSV) too with `--keep`.

| Line | Meaning |
|---|---|
| `model.lock_time_us`, `model.lock_time_split_us` | release of `presetn` to `lock` through the top, worst of eight starts (us), and that start's time in start, band search, acquisition, gear A, gear B, gear C and tracking (us) |
| `model.acq_phase_margin_deg`, `model.acq_bw_mhz` | phase margin and closed-loop -3 dB frequency of the acquisition loop, from its linear z-domain transfer with the corner's TDC step and acquisition gain and H2 as configured (no simulation) |
| `model.bb_bw_mhz` | -3 dB point of the jitter transfer from 0.1 ps of sinusoidal reference phase modulation at 0.5 to 40 MHz, with the sampler's noise on, the gain averaged over four noise seeds (MHz) |
| `model.sij_pushing_pp_ps`, `model.sij_ref_path_pp_ps` | output jitter at 10 MHz from a 10 mV peak ripple through the DCO's pushing, and through the reference path, each in the closed loop (ps peak-to-peak) |
| `model.sij_out_path_pp_ps` | 2 out_path_sens 10 mV (ps peak-to-peak) |
| `model.sij_all_pp_ps` | the same ripple on both paths at once, with the output path added at its own phase (ps peak-to-peak) |
| `model.sij_pp_ps` | the three paths added without regard to phase, the figure for the specification's supply-jitter row (ps peak-to-peak) |
| `model.step_response_ps` | a fast relock held in gear B and stepped by 15 ps of DCO phase: the stepped run minus an unstepped one with the same seed, for 20 cycles from the step (ps); `trisco.model_run.step_response` gives the same from any start |
| `model.case_capture_slip_cycles`, `model.case_capture_residual_mhz` | handover with the largest frequency error that the 16-zero rule lets through at the corner's TDC step (the bound less the kick of the +-1 code that starts the count), both signs, eight start phases: the largest distance from the handover phase to the crossing the loop settles at (DCO cycles, at most 0.5), and the largest error handed over (MHz); the shipped gear A step must also exceed the bound |
| `model.case_gear_entry_overshoot_ps` | gears B, C and tracking entered at the largest phase error each inherits: the largest overshoot past the lock point; each run must settle at its nearest crossing |
| `model.case_timeout_seen`, `model.case_timeout_gear_c_residual_khz` | gear B left with 8 k_gear_b: whether it timed out, and the residual with which gear C started (at most k_gear_c) |
| `model.case_recentre_error_ps` | re-centring enabled on purpose, drift over four acquisition LSB in 500 us, both signs, ratio 10 % high and low: the largest phase error; lock must hold |
| `model.case_threshold_codes` | divider edge on the +1/2 step TDC threshold in lock, with the ripple: the codes seen; lock must rise and hold with the word still |
| `model.case_relock_phase_ps`, `model.case_relock_lock_us` | relock from stored codes 13 MHz and 2 MHz off, both signs, with the offset present from the start and again appearing only at tracking entry: the largest phase error while `lock` is high, from the phase the run settles at (ps), and the latest first lock (us); each run must end locked with that error within half a DCO cycle |
| `model.case_edge_lock_us` | divided edge held on the +1/2 step TDC threshold and on the Johnson step that makes the divided edge, in gear A (entered through gear B's time-out) and in tracking, with the 10 mV ripple at 10 MHz: the latest lock (us); the edge must cross its mark in that state, and each run must leave gear A, lock and hold lock |
| `model.case_divided_edge_lock_us` | relock from stored codes with the divided edge 0.2 and 0.1 ns before and after the reference at the lock point: the latest lock (us); each run must hold the code at zero, reach tracking, raise `lock` and keep the phase within a quarter of a DCO cycle of where it settles |
| `model.case_gear_b_residual_mhz`, `model.case_gear_b_residual_phase_cycles` | relock from stored codes into gear B with the largest residual that gear A's balance rule admits, 3 s / W for a step s and a window of W decisions, both signs: the residual (MHz) and the phase's largest move in gear B (DCO cycles); gear B must hold it within half a cycle and advance to gear C without a time-out |
| `model.case_harmonic_lock_cycles` | starts with the band and word of 32 f_ref and the DCO one reference frequency above or below, from stored codes and from acquisition: the cycles with `lock` high while the DCO runs at the neighbouring harmonic, which must be none |
| `model.case_gear_step_NAME_khz`, `model.case_gear_step_NAME_ps` | gear B, gear C and tracking (NAME gear_b, gear_c, track) entered from the settled gear before, held 300 and 333 cycles: the largest mean-frequency step at entry (kHz) and the largest phase distance from the gear before's mean in the 200 cycles after (ps); the step must stay within half the new gear's step, the phase within four half steps of the gear before, and the run must end locked at the same crossing |

A case run that misses its criterion prints `model.case_NAME FAIL` with its reason, and each case prints its count of failed runs as `model.case_NAME_failures`. A figure that cannot be measured (no lock, a run that stops on an assertion, a gain that never crosses -3 dB) prints `model.NAME FAIL not measured`, and the runner then exits with 1. The bang-bang bandwidth and the supply jitter depend on `sampler_noise`, which is an estimate until the noise budget gives it, and the runner says so. Supply jitter counts only the component at the ripple frequency.

## Parameter file

One `name value` pair a line, in SI units, with `#` starting a comment. Every name must be given once. The ripple figures hold at the ripple frequency they were measured at, 10 MHz in the model bench, so a run at another `ripple_frequency` needs figures of its own.

| Name | Meaning |
|---|---|
| `corner` | typ, slow or fast |
| `f_ref`, `ratio` | reference frequency (Hz) and 32 |
| `f_band_0` to `f_band_15` | DCO frequency at each coarse code with acq 32, DAC code 8 and the gears off (Hz) |
| `k_acq`, `k_trim` | acquisition LSB and re-centring unit (Hz) |
| `k_gear_b`, `k_gear_c`, `k_track` | frequency from early to late of gear B, gear C and one tracking unit (Hz) |
| `centre_gear_b`, `centre_gear_c`, `centre_track` | middle of early and late less the gear-off frequency, for gear B, gear C and one tracking unit (Hz); at most its own k in size |
| `k_vfine`, `dac_lsb`, `dac_mid`, `tau_dac` | fine varactor (Hz/V), DAC step and output at code 8 (V), filter time constant with the fine bank as load (s) |
| `bias_start` | bias enable to the DCO and CML tails within 3 % of their final currents (s) |
| `push_ripple`, `push_phase` | DCO frequency modulation per volt of ripple on every supply, core and bank drivers together (Hz/V), and its lead on the ripple (degrees) |
| `tdc_step`, `div_delay` | TDC step and DCO-to-divider delay (s) |
| `sampler_offset`, `sampler_delay`, `sampler_noise` | static phase offset (positive decides early too often), clock-to-decision delay and rms timing noise (s) |
| `ref_path_sens`, `ref_path_phase` | shift of the decision instant (positive when later) per volt of ripple (s/V), and its lead (degrees) |
| `out_path_sens`, `out_path_phase` | output delay per volt of ripple (s/V), and its lead (degrees) |

The `model` bench writes this file from its own block runs at the corner. To write it without running the model, set `MODEL_PARAMS_ONLY=1` (for example `MODEL_PARAMS_ONLY=1 signoff sim signoff/trisco.toml model --corner slow --out build/signoff/model-slow`), and the file is then `model_params.txt` in the bench's run folder.

The files under `tests/cases/` are hand-written test inputs taken from the datasheet's block results; no figure of the `model` bench comes from them.

## Harness settings

Each setting is a plusarg of the binary (`+name=value`); the runner sets them.

| Setting | Default | Meaning |
|---|---|---|
| `params`, `trace` | | parameter file (required), trace file |
| `cycles`, `after_lock` | 3000, off | reference cycles to run, or cycles after `lock` |
| `reset_cycles` | 3 | reference cycles with `rst_n` low |
| `seed`, `noisy` | 1, 1 | sampler noise seed and switch |
| `initial_phase` | 0 | DCO phase at time 0 against 32 f_ref (cycles) |
| `drift`, `drift_state` | 0, 0 | DCO frequency offset (Hz), applied from the first cycle in that core state (0: at once) |
| `ramp_rate`, `ramp_start`, `ramp_cycles` | 0 | drift ramp (Hz/s) and its cycles |
| `through_logic` | 0 | 1 runs the IP's top from `presetn` with the C driver, and the core settings below are then unused |
| `pclk_period`, `pclk_phase`, `release` | 10, 0, 25 | `pclk` period, its first edge and the release of `presetn` (ns) |
| `ripple`, `ripple_frequency`, `ripple_paths` | 0, 10 MHz, 3 | ripple amplitude (V) and frequency; paths 1 pushing, 2 reference path |
| `modulation`, `modulation_frequency0` to `15`, `modulation_start`, `modulation_cycles` | 0 | reference phase modulation (s), stepped through the frequencies in blocks |
| `phase_step`, `phase_step_cycle` | 0, off | DCO phase step (cycles) at a cycle |
| `div_delay_extra` | 0 | added to div_delay, to place the divider edge |
| `ref_stop`, `ref_stop_cycles` | off | reference edges left out |
| `lock_bound` | 0.25 | phase error allowed while `lock` is high (DCO cycles) |
| `hold_state`, `hold_cycles` | 0, 0 | core state of a gear (2 A, 3 B, 4 C) whose reversal count is raised to 255 for its first cycles, which must stay under about 500 because the count saturates at 255 |
| core inputs | as the cosimulation wrapper | `enable search_en recentre_en relock band acq integ ratio acq_alpha_shift acq_beta_shift step_a alpha_a alpha_b alpha_c alpha_t units reversals_a reversals_b reversals_c dwell_a dwell_b dwell_c lock_hold lock_run loss_run` (lock_hold defaults to 336 cycles, as the register does) |

The trace has one line a reference cycle with the time, the DCO phase against 32 f_ref (cycles), the reference modulation, the ripple, the DCO frequency, and the core's state, lock, TDC code, decision, codes, trim units and flags as they stood before the edge.
