* ------------------------------------------------------------------------------
* pa_core.spice  switch stack, q bank and bank driver
* ------------------------------------------------------------------------------

.subckt pa_core gate cas_drive sw vcas code3 code2 code1 code0 vdd vss
xstack gate cas_drive sw vcas vss pa_stack
xbank  sw bank_gate3 bank_gate2 bank_gate1 bank_gate0
+      bank_bias3 bank_bias2 bank_bias1 bank_bias0 vss q_bank
xdrive code3 code2 code1 code0 bank_gate3 bank_gate2 bank_gate1 bank_gate0
+      bank_bias3 bank_bias2 bank_bias1 bank_bias0 vcas vdd vss bank_driver
.ends pa_core
