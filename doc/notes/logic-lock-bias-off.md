# Lock stayed high with the bias off

In the first run of the logic testbench's `bias_off_in_lock` case, around the loop model, `lock` and STATUS.LOCK stayed high after CTRL.BIAS_EN was cleared in lock, and no lock-change interrupt followed. Three checks of the case failed.

With the bias off, the reference buffer and the DCO stop together. The core drops `lock` through `ref_lost`, but its reference watchdog is clocked by the divided DCO, so it never ran, and the core's own registers held their state without a reference edge.

`lock` is now the core's flag gated by the enable that the top level gives the core, which includes the warm-up flag, and the warm-up flag's reset follows `bias_en` asynchronously. Lock falls the moment the bias goes off and stays low until the loop has been through its 16-cycle warm-up and locked again. The case passed after the change, and it relocks once the bias is back.
