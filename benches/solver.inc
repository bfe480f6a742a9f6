* SOLVER
* Gear, reltol 3e-4, vntol 10 uV and 2 fF on every node, with KLU. Without
* any one of the first four, whole-circuit runs stopped with a time step too
* small within 30 us, mostly at a rising clock edge or as the strobe fired.
* At reltol 1e-3 most runs stopped, and 1e-4 costs half as much time again
* as 3e-4 for figures within a few millivolts. Trap held a short run, but its
* output sagged 90 mV below gear's.
.options method=gear reltol=3e-4 vntol=1e-5 cshunt=2e-15 klu
