# Tracking off frequency never locks and never leaves

The model's relock case starts from stored codes 13 MHz and 2 MHz off, both signs, once with the offset present from the start and once with it appearing only as the loop enters tracking, which is where a relock ends if the gears pass the offset on. With the offset from the start, the gears and H2 take it out at every corner and lock rises with the phase held (1.0 ps at typical, 3.2 ps at slow and 1.0 ps at fast from where the run settles, with logic13 and start13 merged).

With the logic before branch logic13, the offset at tracking entry raised `lock` with the loop slipping: the phase moved 1.7 to 2.7 DCO cycles while `lock` was high at typical, and the loop went back to acquisition only once loss of lock was seen (runner run on `tests/cases/model_params_typ.txt`, SystemVerilog model). This is the review's case of a code of zero read outside the TDC's range.

With logic13 (commit f22c7a9, and as merged with start13) `lock` stays low, but the loop stays in tracking for the whole 6000-cycle run at typical and slow, and in three of four such runs at fast. The sequencer leaves tracking only on loss of lock, which the lock detector raises only once locked. Meanwhile the re-centring ramp moves the word by a few codes and the phase wanders by one to two cycles with the code at 0 or -1. The fix belongs in the logic: a way out of tracking when `lock` has not risen within a window (a dwell time-out as in the gears, or a slip seen while not locked). The four tracking-entry runs of the relock case fail until then (`build/run/model-sv-typ`, `-slow`, `-fast`).
