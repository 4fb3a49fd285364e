# Loop bench stopped in its DCO fit run

Once the dco bench loaded the tank with the output path, a run of the `loop` bench at typical stopped after three minutes. Its fit run of the dco bench reported `unknown subckt` for `cml_buf`. The loop bench runs the dco bench under its own cell list, which held `cml2cmos` and `tspc_div2` but not `cml_buf` and `out_drv`.

Both cells are now in the loop bench's `cell` list. A bench that runs another bench inside it must list every cell of that bench too.
