# Bias ready flag pulsed before current flowed

In the first bias testbench run at typical, `ready` rose 0.3 ns after `en`, long before the core had started. The sense node `flow` jumped to 1.6 V on the enable edge and the NOR gate passed it straight to `ready`.

The weak sink on `flow` was a 0.5 um by 30 um NMOS with its gate on `en`. Its gate capacitance coupled the enable edge into `flow`, which floated while the bias was off because the current copy and the sink were both off.

The sink gate now sits on vdd, so no edge reaches it, and an NMOS on `enb` holds `flow` low while the bias is disabled. In the runs that followed, the flag stayed low until the core current flowed, 10 to 25 ns after `en` over the three corners.
