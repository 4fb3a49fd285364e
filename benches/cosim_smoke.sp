Trisco loop logic cosimulation smoke test

* Loop logic library
*cosim relock 0
* d_cosim lists every vector from its top bit down, so din[14] and dout[23]
* come first.
.model trisco d_cosim simulation="$ROOT/build/cosim/trisco_cosim.so" delay=20p
atrisco [js3 js2 js1 js0 div lag2 lag1 lag0 lead2 lead1 lead0 late early rstn ref]
+ [st2 st1 st0 lock dac3 dac2 dac1 dac0 be3 be2 be1 be0 g1 g0
+  a5 a4 a3 a2 a1 a0 b3 b2 b1 b0] trisco

* Reference and reset
vref refa 0 pulse(0 1.2 5n 50p 50p 4.95n 10n)
vrst rsta 0 pwl(0 0 52n 0 52.05n 1.2)

* Early until 500 ns, late after
vearly earlya 0 pwl(0 1.2 500n 1.2 500.05n 0)
vlate latea 0 pwl(0 0 500n 0 500.05n 1.2)
vzero zeroa 0 0
vdiv diva 0 pulse(0 1.2 7n 50p 50p 4.95n 10n)

.model tolog adc_bridge in_low=0.5 in_high=0.7 rise_delay=10p fall_delay=10p
aref [refa rsta earlya latea diva] [ref rstn early late div] tolog
azero [zeroa zeroa zeroa zeroa zeroa zeroa zeroa zeroa zeroa zeroa]
+ [js3 js2 js1 js0 lag2 lag1 lag0 lead2 lead1 lead0] tolog

* Codes as voltages, one volt an LSB
.model toana dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p
aout [st2 st1 st0 lock dac3 dac2 dac1 dac0 a5 a4 a3 a2 a1 a0]
+ [vst2 vst1 vst0 vlock vdac3 vdac2 vdac1 vdac0 va5 va4 va3 va2 va1 va0] toana
bstate state 0 v = 4*v(vst2) + 2*v(vst1) + v(vst0)
bdac dac 0 v = 8*v(vdac3) + 4*v(vdac2) + 2*v(vdac1) + v(vdac0)
bacq acq 0 v = 32*v(va5) + 16*v(va4) + 8*v(va3) + 4*v(va2) + 2*v(va1) + v(va0)

.control
set num_threads=1
tran 0.1n 2u 0 0.5n

* Check that the library ran before printing anything
meas tran state_end find v(state) at=1.99u
if state_end < 1.5
  echo ERROR library did not leave acquisition, state_end = $&state_end
  quit 1
end

* Acquisition word held, then stepped by gear A
meas tran acq_held find v(acq) at=150n
meas tran acq_early find v(acq) at=450n
meas tran acq_late find v(acq) at=540n

* DAC mean before handover, over the early decisions (integral held until
* the first reversal) and after the late ones
meas tran dac_acq avg v(dac) from=95n to=225n
meas tran dac_early avg v(dac) from=400n to=500n
meas tran dac_late avg v(dac) from=1.6u to=1.99u
meas tran lock_end find v(vlock) at=1.99u

* Fail on a wrong sign before printing figures
if acq_early >= acq_held
  echo ERROR early did not lower the acquisition word
  quit 1
end
if acq_late <= acq_held
  echo ERROR late did not raise the acquisition word
  quit 1
end
if dac_late <= dac_early
  echo ERROR late did not raise the DAC mean
  quit 1
end

echo state_final = $&state_end
echo acq_held = $&acq_held
echo acq_early = $&acq_early
echo acq_late = $&acq_late
echo dac_acq = $&dac_acq
echo dac_early = $&dac_early
echo dac_late = $&dac_late
echo lock_final = $&lock_end
quit 0
.endc

.end
