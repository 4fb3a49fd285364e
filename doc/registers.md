# Trisco registers

The loop is configured and watched through an APB register block on `pclk`. The core runs on the reference clock, and its edge counter and reference watchdog run on the divided DCO clock, so every path between the bus and the loop goes through a crossing. Writes are posted: the bus answers at once, and the configuration follows to the reference domain through a toggle handshake. The bias enable is the one control that acts from `pclk` directly, so you can start the bias, and with it the reference buffer, before the reference domain has a clock.

## Ports

| Port | Direction | Function |
|---|---|---|
| `pclk`, `presetn` | in | APB clock and active-low reset, which also resets the reference and divided-clock domains |
| `psel` `penable` `pwrite` `paddr[7:0]` `pwdata[31:0]` | in | APB request |
| `prdata[31:0]` `pready` `pslverr` | out | APB response |
| `ref_clk` | in | reference from `ref_buf` |
| `div_clk`, `div_state[3:0]` | in | divide-by-32 output and the Johnson state of the divide-by-8 |
| `early`, `late` | in | sampler decision |
| `lead[2:0]`, `lag[2:0]` | in | TDC thermometer codes |
| `band[3:0]`, `acq[5:0]`, `trim[15:0]` | out | coarse, acquisition and re-centring banks |
| `gear[1:0]`, `beta[3:0]`, `dac[3:0]` | out | gear varactors, tracking units, DAC code |
| `bias_en` | out | bias enable, straight from CTRL.BIAS_EN |
| `lock` | out | lock flag |
| `irq` | out | interrupt, high while any enabled IRQ bit is set |

## Register map

Every register is 32 bits wide at a word address. Bits not listed read as zero and ignore writes.

| Offset | Name | Access | Reset | Contents |
|---|---|---|---|---|
| 0x00 | ID | RO | 0x5452_0001 | identification and version |
| 0x04 | CTRL | RW | 0x0000_0004 | enables |
| 0x08 | STATUS | RO | 0x0000_0020 | loop state, synchronised to `pclk` |
| 0x0C | IRQ | W1C | 0x0000_0000 | interrupt events |
| 0x10 | IRQ_EN | RW | 0x0000_0000 | interrupt enables, same bits as IRQ |
| 0x14 | BAND | RW | 0x0000_0008 | coarse band when the search is off |
| 0x18 | ACQ_COEF | RW | 0x002B_2320 | acquisition word and H2 shifts |
| 0x1C | BB_COEF | RW | 0x6B38_9853 | H1 shifts, tracking units, gear A step, integrator preset |
| 0x20 | GEARS | RW | 0x00C8_C8C8 | time-out of each gear |
| 0x24 | REVERSALS | RW | 0x0010_1010 | decision reversals that advance each gear |
| 0x28 | LOCK_CFG | RW | 0x0040_2080 | lock and loss-of-lock rules |
| 0x2C | CODES | RO | 0x0000_0000 | snapshot of the loop's codes |
| 0x30 | INTEG | RO | 0x0000_0000 | H1 integrator from the same snapshot |

STATUS reads 0x0000_0020 after reset because the reset configuration is posted to the reference domain like any write, and stays pending until the reference runs.

### CTRL

| Bits | Field | Function |
|---|---|---|
| 0 | ENABLE | runs the loop, and 0 holds the core in Start with the configured codes on the banks |
| 1 | BIAS_EN | bias and reference buffer on, independent of ENABLE |
| 2 | SEARCH_EN | binary band search at start, or BAND when 0 |
| 3 | RELOCK | fast relock from the configured band, word and integrator, starting in gear B |
| 4 | RECENTRE_EN | re-centring of the acquisition word in lock |

### STATUS

| Bits | Field | Function |
|---|---|---|
| 0 | LOCK | lock flag |
| 1 | REF_LOST | no reference edge for eight divided-clock cycles |
| 2 | BAND_FAIL | the loop failed, in the band search, at start or with the DCO lost in operation (cause in FAIL_CAUSE) |
| 3 | DCO_DEAD | no divided-clock edges at start or in operation |
| 4 | GEAR_TIMEOUT | a gear ran out of its GEARS time and the loop went back to gear A |
| 5 | PENDING | a posted write has not reached the reference domain yet |
| 6 | SNAP_TIMEOUT | the last CODES read timed out |
| 7 | RUNNING | the core is enabled, which is ENABLE after the 16-cycle warm-up |
| 10:8 | FAIL_CAUSE | 0 none, 1 no DCO clock, 2 low end of the bands, 3 high end, 4 beyond the acquisition reach |
| 13:12 | TIMEOUT_GEAR | gear of the last time-out: 0 A, 1 B, 2 C |
| 14 | RECENTRING | a re-centring ramp is moving the acquisition word |

BAND_FAIL, DCO_DEAD, GEAR_TIMEOUT and their causes are held until the loop starts again.

### IRQ and IRQ_EN

| Bit | Event |
|---|---|
| 0 | LOCK_CHANGE: `lock` rose or fell |
| 1 | REF_LOST rose |
| 2 | BAND_FAIL rose |
| 3 | GEAR_TIMEOUT rose |
| 4 | DCO_DEAD rose |

Write ones to IRQ to clear those bits. Reads clear nothing, and an event in the same cycle as the write is kept. `irq` is high while `IRQ & IRQ_EN` is not zero.

### Loop settings

| Register | Bits | Field | Reset | Function |
|---|---|---|---|---|
| BAND | 3:0 | BAND | 8 | coarse band with SEARCH_EN clear |
| ACQ_COEF | 5:0 | WORD | 32 | acquisition word at start |
| ACQ_COEF | 10:8 | ALPHA | 3 | H2 alpha = 2^-ALPHA |
| ACQ_COEF | 13:12 | BETA | 2 | H2 beta = 2^BETA |
| ACQ_COEF | 21:16 | RATIO | 43 | K_acq/K_DAC with four fractional bits (43 is 2.6875) |
| BB_COEF | 3:0, 7:4, 11:8, 15:12 | ALPHA_A, ALPHA_B, ALPHA_C, ALPHA_T | 3, 5, 8, 9 | H1 integral shift in gears A, B, C and tracking |
| BB_COEF | 19:16 | UNITS | 8 | tracking units, 1 to 8 |
| BB_COEF | 22:20 | STEP_A | 3 | gear A step, 1 to 5 acquisition LSB |
| BB_COEF | 31:24 | INTEG | 0x6B | integrator preset, four integer DAC bits and four fractional |
| GEARS | 7:0, 15:8, 23:16 | A, B, C | 200 each | reference cycles a gear may take before its time-out |
| REVERSALS | 7:0, 15:8, 23:16 | A, B, C | 16 each | decision reversals that advance each gear |
| LOCK_CFG | 7:0 | HOLD | 128 | cycles the TDC code must hold for lock |
| LOCK_CFG | 13:8 | RUN | 32 | longest run of equal decisions that still counts towards lock |
| LOCK_CFG | 22:16 | LOSS | 64 | run of equal decisions that declares loss of lock |

Gear A's step must exceed the handover residual at your corner. The model's runs use 3 at typical and up to 5 at slow.

### CODES and INTEG

| Register | Bits | Field |
|---|---|---|
| CODES | 3:0 | band |
| CODES | 9:4 | acquisition word |
| CODES | 13:10 | DAC code |
| CODES | 18:14 | re-centring units in use (0 to 16) |
| CODES | 20:19 | gear enables |
| CODES | 24:21 | tracking units |
| CODES | 27:25 | core state (0 Start, 1 acquisition, 2 to 4 gears A to C, 5 tracking, 6 band search, 7 failed) |
| CODES, INTEG | 31 | STALE: the snapshot timed out and the other bits are from the one before |
| INTEG | 17:0 | H1 integrator |

## Bus behaviour

Every access completes without wait states except a read of CODES. That read requests a snapshot from the reference domain and holds `pready` low until the codes arrive, or for 64 `pclk` cycles at most. On a time-out the read returns the previous snapshot with STALE set, and STATUS.SNAP_TIMEOUT is set, so a missing reference never hangs the bus. INTEG returns the integrator of the last CODES snapshot without a new request, so read CODES first.

`pslverr` is asserted for:

- an address outside the map, or one that is not word aligned,
- a write to ID, STATUS, CODES or INTEG,
- a write to BAND, ACQ_COEF, BB_COEF, GEARS, REVERSALS or LOCK_CFG while CTRL.ENABLE is set,
- a CTRL write that keeps ENABLE set and changes SEARCH_EN, RELOCK or RECENTRE_EN.

A refused write changes nothing. The core reads its settings without a handshake of its own, so they may only change while the loop is disabled. Clearing ENABLE and then writing settings is safe even while the first write is still pending, because the handshake delivers whole configuration words in order.

## Clock-domain crossings

| Path | From | To | Scheme |
|---|---|---|---|
| CTRL (except BIAS_EN) and the loop settings | `pclk` | `ref_clk` | toggle handshake with a held word, STATUS.PENDING while outstanding |
| LOCK, REF_LOST, BAND_FAIL, DCO_DEAD, GEAR_TIMEOUT, RUNNING, RECENTRING | `ref_clk`, `div_clk` | `pclk` | two-flop synchronisers |
| FAIL_CAUSE, TIMEOUT_GEAR | `ref_clk` | `pclk` | two-flop synchronisers, stable because they are set with their flag and then held |
| gear time-out event | `ref_clk` | `pclk` | toggle through a two-flop synchroniser |
| CODES, INTEG | `ref_clk` | `pclk` | request and acknowledge toggles with a 64-cycle time-out |
| `presetn` | | each domain | asserted asynchronously, released on the second edge of the domain's clock |

## Start-up

The reference buffer's AC coupling moves its output edge for about 100 ns after the reference appears, so the loop is held for 16 reference cycles after the bias is enabled before ENABLE reaches the core. The hold starts again whenever BIAS_EN has been cleared. `lock` falls at once when BIAS_EN is cleared, and on the first reference edge after a cleared ENABLE has crossed. With the bias off the reference and the DCO stop together, and the core's own watchdog could not see it.

Bring the loop up in this order, as the driver in `sw/` does:

1. Set CTRL.BIAS_EN alone.
2. Write the loop settings, clear IRQ and set IRQ_EN.
3. Set CTRL.ENABLE with SEARCH_EN and BIAS_EN.
4. Poll STATUS until PENDING clears. If it stays set, the reference is absent, and the loop will start by itself once it arrives.
5. Poll STATUS until LOCK or BAND_FAIL is set, within a bounded number of polls.

When the reference is lost in lock, `lock` falls, REF_LOST and LOCK_CHANGE are set in IRQ, and the loop restarts from acquisition by itself once the reference is back. If lock has not returned within your poll bound, clear ENABLE and set it again, as `trisco_recover` does, so that the loop starts over with a band search. A failed band search leaves BAND_FAIL with its cause. Clear ENABLE before you change the settings and try again.

## C driver

`sw/trisco_regs.h` gives the offsets, fields and masks, and `sw/trisco_driver.c` the bring-up driver. The driver reaches the registers through a `struct trisco_bus` of read, write and pause functions that your platform supplies, and every wait is a bounded number of polls.

| Function | Action |
|---|---|
| `trisco_open` | checks ID |
| `trisco_power_up` | the start-up sequence above, returning `TRISCO_OK`, `TRISCO_ERR_NO_REF`, `TRISCO_ERR_BAND_FAIL` (cause in `fail_cause`, loop left disabled with the bias on) or `TRISCO_ERR_NO_LOCK` |
| `trisco_locked` | reads STATUS.LOCK |
| `trisco_read_codes` | reads CODES and INTEG, and returns `TRISCO_ERR_STALE` after a snapshot time-out |
| `trisco_service_irq` | reads IRQ, clears the bits it read and returns them |
| `trisco_recover` | waits for the reference and for lock, then powers up once more if lock does not return |
| `trisco_disable` | clears ENABLE and keeps the bias on |

## Verification

The `logic` bench (`python3 -m trisco.logic`) runs four parts:

- a reset test in Icarus Verilog, which counts output bits (and `prdata` of every address) that are unknown in reset without clocks, after release with every clock running, and after release with `pclk` alone,
- a crossing testbench in Icarus Verilog of the toggle and snapshot handshakes alone,
- a self-checking testbench of the whole logic, RTL core included, closed around the real-number loop model of `model/sv` and built with Verilator, run once with each of the hand-written typical, slow and fast model parameter files of `tests/cases`,
- the C driver, linked into the same build and driving the bus through a DPI function called on every `pclk` edge, run with the same three files.

The five crossing cases run once and the thirteen model cases three times, so the bench counts 44 cases.

| Case | What it checks |
|---|---|
| `words_to_faster_clock`, `words_to_slower_clock` | 40 configuration words posted at 50 and 137 MHz into 137 and 27 MHz: no word received that was never sent, and the last one lands |
| `snapshot_fresh` | ten snapshots, each captured after its request |
| `snapshot_without_source_clock` | a timeout with the reference-side clock stopped, then a fresh answer once it runs |
| `snapshot_late_answer` | a first request that times out and is answered late, over 16 clock periods: the next request never takes that answer |
| `power_up_lock` | reset values, lock from reset with the band search, lock interrupt, CODES and INTEG |
| `reference_lost_in_lock` | lock falls, REF_LOST and its interrupt, W1C clears only the bits written, CODES times out with STALE, relock when the reference returns |
| `band_search_fails` | every band offset 80 MHz beyond the acquisition reach, on the side that keeps the search within the model's fitted span: BAND_FAIL at that end of the bands, interrupt, no lock |
| `dco_dead_in_lock` | divider and latch frozen in lock: DCO_DEAD and its interrupt, lock low |
| `ctrl_write_without_reference` | CTRL written with the reference stopped: bus answers, PENDING held, loop starts and locks once the reference returns |
| `gear_timeout` | a relock in gear B from stored codes with an offset of eight gear B steps: GEAR_TIMEOUT in gear B and its interrupt |
| `bias_off_in_lock` | lock falls at once with the bias, and returns with it |
| `settings_and_errors` | reset values, field widths, `pslverr` on unmapped, misaligned and read-only addresses, and on settings written while the loop runs |
| `settings_reach_core` | every loop setting written over APB arrives at the core's inputs in its own field |
| `configured_band` | lock from BAND with the search off |
| `fast_relock` | CODES and INTEG read in lock, written back as BAND, the acquisition word and the integrator preset, then RELOCK: lock again within the specification's 15 us without a search |
| `warm_up_after_bias` | the loop is held for 16 reference cycles after the bias comes on |
| `lock_within_bound` | over the whole run, `lock` is never high with the DCO phase more than a quarter cycle from the decision point |

The driver's run covers power-up and lock, a lost reference with recovery, a reference that does not return, a band search that cannot succeed, power-up without a reference and a DCO that stops in lock.

| Figure | Value | Limit |
|---|---|---|
| `logic.failures` | 1 | 0 |
| `logic.cases` | 44 | at least 6 |
| `logic.reset_unknown` | 0 | 0 |
| `logic.driver_failures` | 0 | 0 |

The figures are from `signoff sim signoff/trisco.toml logic --corner typ` (the bench has no corners). The one failure is `reference_lost_in_lock` with the slow model parameters: after the reference returned, acquisition read zero on every cycle with the divided edge outside the TDC's range and never handed over, so lock did not return within the case's 400 us. They are from the RTL and the loop model, not from transistors. The planted fault `irq_clear_all` makes a write to IRQ clear every bit, and the testbench catches it.
